# louvra_core: last drive stage and cascode switch, seven units in one row

units internal
snap internal
drc off

# geometry in um, on the 5 nm grid
proc um {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# a generated device, centred on (x, y)
proc device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[um $x] - $width / 2}] [expr {[um $y] - $height / 2}]
    select clear
}

# via1 down the middle of a source or drain stripe, with the stripe widened to hold it
proc stripe_via {x y0 y1} {
    rect metal1 [expr {$x - 0.16}] [expr {$y0 - 0.03}] [expr {$x + 0.16}] [expr {$y1 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# vias on the nine stripes of an eight-finger device: even stripes in one span of y, odd in another
proc finger_vias {x_first pitch even_lo even_hi odd_lo odd_hi} {
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$x_first + $pitch * $k}]
        if {$k % 2} { stripe_via $x $odd_lo $odd_hi } else { stripe_via $x $even_lo $even_hi }
    }
}

# m1 landing pad with a via1, centred on (x, y)
proc pad_via {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# guard ring side tied up to m2: mcon on the ring's li, an m1 strip and a via1 row
proc ring_tie {x0 x1 li_y0 li_y1} {
    rect viali $x0 $li_y0 $x1 $li_y1
    set centre [expr {($li_y0 + $li_y1) / 2.0}]
    rect metal1 [expr {$x0 - 0.1}] [expr {$centre - 0.16}] [expr {$x1 + 0.1}] [expr {$centre + 0.16}]
    rect via1 $x0 [expr {$centre - 0.13}] $x1 [expr {$centre + 0.13}]
}

# unit pitch and row heights
set pitch 10.8
set cx 5.4
set y_inv 9.2
set y_thin 17.45
set y_thick 34.39

# the drive lines, EN and DVDD run under the units on m3
set line_drv1 {0.4 1.2}
set line_drv0 {1.6 2.4}
set line_drvm {2.8 3.6}
set line_en {4.0 4.8}
set line_dvdd {5.2 6.4}
set line_vcas {22.2 23.4}

# ---------------------------------------------------------------- unit
load louvra_core_unit -force

# The generators take the width of one finger. The offsets of stripes, gate contacts and guard
# rings used below are those of the devices they draw: source and drain stripes at a pitch of
# 0.48 um on the 0.15 um devices and 0.79 um on the cascode, gate contacts above and below.

# last stage and clamp, the clamp PMOS at the left
set x_en 1.405
set x_p 4.655
set x_n 8.665
device XMEN sky130_fd_pr__pfet_01v8 $x_en $y_inv w 2 l 0.15 nf 1 guard 1
device XMP sky130_fd_pr__pfet_01v8 $x_p $y_inv w 3 l 0.15 nf 4 guard 1
device XMN sky130_fd_pr__nfet_01v8 $x_n $y_inv w 2.5 l 0.15 nf 2 guard 1
rect nwell 2.46 [expr {$y_inv - 2.095}] 2.86 [expr {$y_inv + 2.095}]

# thin switch under the thick cascode, MID between them
device XMT sky130_fd_pr__nfet_01v8 $cx $y_thin w 6 l 0.15 nf 8 guard 1
device XMC sky130_fd_pr__nfet_g5v0d10v5 $cx $y_thick w 18 l 0.5 nf 8 guard 1

# last stage: drains to G on m2 across the three devices
set g_lo [expr {$y_inv + 0.3}]
set g_hi [expr {$y_inv + 0.85}]
stripe_via [expr {$x_en + 0.22}] $g_lo $g_hi
stripe_via [expr {$x_p - 0.48}] $g_lo $g_hi
stripe_via [expr {$x_p + 0.48}] $g_lo $g_hi
stripe_via $x_n $g_lo $g_hi
rect metal2 0.9 [expr {$y_inv + 0.22}] 9.2 [expr {$y_inv + 0.93}]

# last stage: sources and well ties
set s_lo [expr {$y_inv - 0.85}]
set s_hi [expr {$y_inv - 0.3}]
stripe_via [expr {$x_en - 0.22}] $s_lo $s_hi
foreach dx {-0.96 0 0.96} { stripe_via [expr {$x_p + $dx}] $s_lo $s_hi }
foreach dx {-0.48 0.48} { stripe_via [expr {$x_n + $dx}] $s_lo $s_hi }
ring_tie [expr {$x_en - 0.35}] $x_en [expr {$y_inv - 1.915}] [expr {$y_inv - 1.745}]
ring_tie [expr {$x_p - 1.2}] [expr {$x_p + 1.2}] [expr {$y_inv - 2.415}] [expr {$y_inv - 2.245}]
ring_tie [expr {$x_n - 0.75}] [expr {$x_n + 0.75}] [expr {$y_inv - 2.12}] [expr {$y_inv - 1.95}]

# DVDD straps down to the DVDD line, VSS strap of the NMOS up to the VSS plate
set dvdd_lo [lindex $line_dvdd 0]
set dvdd_hi [lindex $line_dvdd 1]
rect metal2 0.95 $dvdd_lo 1.5 [expr {$y_inv - 0.22}]
rect via2 1.05 [expr {$dvdd_lo + 0.2}] 1.4 [expr {$dvdd_hi - 0.2}]
rect metal2 3.45 $dvdd_lo 5.86 [expr {$y_inv - 0.22}]
rect via2 3.55 [expr {$dvdd_lo + 0.2}] 5.75 [expr {$dvdd_hi - 0.2}]
rect metal2 7.8 [expr {$y_inv - 2.25}] 9.53 [expr {$y_inv - 0.22}]
rect via2 8.05 [expr {$y_inv - 2.0}] 9.28 [expr {$y_inv - 1.05}]

# clamp gate to EN: bars from both gate contacts to a joint, a stub down to the EN line
set en_joint 2.65
rect metal1 [expr {$x_en - 0.145}] [expr {$y_inv + 1.205}] [expr {$en_joint + 0.15}] [expr {$y_inv + 1.435}]
rect metal1 [expr {$x_en - 0.145}] [expr {$y_inv - 1.435}] [expr {$en_joint + 0.15}] [expr {$y_inv - 1.205}]
rect metal1 [expr {$en_joint - 0.15}] [expr {$y_inv - 1.435}] [expr {$en_joint + 0.15}] [expr {$y_inv + 1.435}]
pad_via $en_joint [expr {$y_inv - 1.32}]
rect metal2 [expr {$en_joint - 0.25}] [expr {[lindex $line_en 0] - 0.05}] [expr {$en_joint + 0.25}] [expr {$y_inv - 1.1}]
rect via2 [expr {$en_joint - 0.2}] [expr {[lindex $line_en 0] + 0.1}] [expr {$en_joint + 0.2}] [expr {[lindex $line_en 1] - 0.1}]

# last stage gates to DRV: top and bottom contact rows of both devices meet at a joint
set drv_joint 6.9
rect metal1 [expr {$x_p - 0.385}] [expr {$y_inv + 1.705}] [expr {$drv_joint + 0.15}] [expr {$y_inv + 1.935}]
rect metal1 [expr {$x_p - 0.865}] [expr {$y_inv - 1.935}] [expr {$drv_joint + 0.15}] [expr {$y_inv - 1.705}]
rect metal1 [expr {$drv_joint - 0.15}] [expr {$y_inv + 1.41}] [expr {$x_n + 0.385}] [expr {$y_inv + 1.64}]
rect metal1 [expr {$drv_joint - 0.15}] [expr {$y_inv - 1.64}] [expr {$x_n - 0.095}] [expr {$y_inv - 1.41}]
rect metal1 [expr {$drv_joint - 0.15}] [expr {$y_inv - 1.935}] [expr {$drv_joint + 0.15}] [expr {$y_inv + 1.935}]
pad_via $drv_joint [expr {$y_inv - 2.05}]
# the stub crosses all three drive lines; the row picks one with a via2
rect metal2 [expr {$drv_joint - 0.3}] [expr {[lindex $line_drv1 0] - 0.1}] [expr {$drv_joint + 0.3}] [expr {$y_inv - 1.85}]

# VSS plate on m3 and m4 over the last stage and the thin switch's sources
# Its 10.2 um of met3 and of met4 carry 30 mA at 1.5 mA/um, above the switch's 22 mA RMS.
rect metal3 0 6.9 $pitch [expr {$y_thin - 0.35}]
rect metal4 0 6.9 $pitch [expr {$y_thin - 0.35}]
rect via3 0.3 7.2 [expr {$pitch - 0.3}] [expr {$y_thin - 0.65}]

# thin switch: sources on even stripes to VSS, drains on odd stripes to MID
finger_vias [expr {$cx - 1.92}] 0.48 [expr {$y_thin - 2.8}] [expr {$y_thin - 0.5}] \
    [expr {$y_thin + 0.5}] [expr {$y_thin + 2.8}]
rect metal2 [expr {$cx - 1.72}] [expr {$y_thin + 0.4}] [expr {$cx + 1.72}] [expr {$y_thin + 2.9}]
rect metal2 [expr {$cx - 2.2}] [expr {$y_thin - 4.03}] [expr {$cx + 2.2}] [expr {$y_thin - 0.4}]
ring_tie [expr {$cx - 2.1}] [expr {$cx + 2.1}] [expr {$y_thin - 3.87}] [expr {$y_thin - 3.70}]
rect via2 [expr {$cx - 2.1}] [expr {$y_thin - 3.9}] [expr {$cx + 2.1}] [expr {$y_thin - 0.5}]

# thin gate: both contact rows to the G line at the left, which rises from the last stage
set g_line [expr {$cx - 3.6}]
rect metal1 [expr {$g_line - 0.2}] [expr {$y_thin + 3.16}] [expr {$cx + 1.825}] [expr {$y_thin + 3.39}]
rect metal1 [expr {$g_line - 0.2}] [expr {$y_thin - 3.39}] [expr {$cx + 1.345}] [expr {$y_thin - 3.16}]
pad_via $g_line [expr {$y_thin + 3.275}]
pad_via $g_line [expr {$y_thin - 3.275}]
rect metal2 [expr {$g_line - 0.25}] [expr {$y_inv + 0.22}] [expr {$g_line + 0.25}] [expr {$y_thin + 3.45}]

# thick cascode: sources on even stripes to MID, drains on odd stripes to DRAIN
set d_lo [expr {$y_thick + 1.0}]
set d_hi [expr {$y_thick + 8.6}]
finger_vias [expr {$cx - 3.16}] 0.79 [expr {$y_thick - 8.6}] [expr {$y_thick - 1.0}] $d_lo $d_hi

# MID: the cascode's source strap drops straight onto the thin drains
rect metal2 [expr {$cx - 3.45}] [expr {$y_thick - 8.7}] [expr {$cx + 3.45}] [expr {$y_thick - 0.9}]
rect metal2 [expr {$cx - 1.72}] [expr {$y_thin + 2.9}] [expr {$cx + 1.72}] [expr {$y_thick - 8.7}]

# DRAIN: m2 strap, m3 plate, then the m4 and m5 bus of the row
rect metal2 [expr {$cx - 2.6}] [expr {$y_thick + 0.9}] [expr {$cx + 2.6}] [expr {$y_thick + 8.7}]
rect via2 [expr {$cx - 2.5}] $d_lo [expr {$cx + 2.5}] $d_hi

# cascode gate: both contact rows to the VCAS line at the right, down to the VCAS m3 line
set vcas_line [expr {$cx + 4.6}]
rect metal1 [expr {$cx - 3.0}] [expr {$y_thick + 9.16}] [expr {$vcas_line + 0.2}] [expr {$y_thick + 9.39}]
rect metal1 [expr {$cx - 3.0}] [expr {$y_thick - 9.39}] [expr {$vcas_line + 0.2}] [expr {$y_thick - 9.16}]
pad_via $vcas_line [expr {$y_thick + 9.275}]
pad_via $vcas_line [expr {$y_thick - 9.275}]
rect metal2 [expr {$vcas_line - 0.25}] [expr {[lindex $line_vcas 0] - 0.1}] [expr {$vcas_line + 0.25}] [expr {$y_thick + 9.5}]
rect via2 [expr {$vcas_line - 0.2}] [expr {[lindex $line_vcas 0] + 0.1}] [expr {$vcas_line + 0.2}] [expr {[lindex $line_vcas 1] - 0.1}]

# the cascode's guard ring joins the thin switch's ring, which is tied to VSS
rect locali [expr {$cx - 2.0}] [expr {$y_thin + 3.70}] [expr {$cx + 2.0}] [expr {$y_thick - 9.96}]

select top cell
set unit_bounds [box values]
save louvra_core_unit

# ---------------------------------------------------------------- row
load louvra_core -force
set units {XUM0 XUA0 XUA1 XUB0 XUB1 XUB2 XUB3}
set drives {DRVM DRV0 DRV0 DRV1 DRV1 DRV1 DRV1}
set row_width [expr {7 * $pitch}]
set left -1.0
set right [expr {$row_width + 1.0}]

for {set i 0} {$i < 7} {incr i} {
    box values 0 0 0 0
    getcell louvra_core_unit
    identify [lindex $units $i]
    select cell [lindex $units $i]
    move to [expr {[lindex $unit_bounds 0] + [um [expr {$i * $pitch}]]}] [lindex $unit_bounds 1]
    select clear
}

# lines under the row
foreach {name span} [list DRV1 $line_drv1 DRV0 $line_drv0 DRVM $line_drvm EN $line_en DVDD $line_dvdd VCAS $line_vcas] {
    rect metal3 $left [lindex $span 0] $right [lindex $span 1]
}

# each unit's drive stub lands on its own line
for {set i 0} {$i < 7} {incr i} {
    set x [expr {$i * $pitch + $drv_joint}]
    switch [lindex $drives $i] {
        DRVM { set span $line_drvm }
        DRV0 { set span $line_drv0 }
        DRV1 { set span $line_drv1 }
    }
    rect via2 [expr {$x - 0.2}] [expr {[lindex $span 0] + 0.1}] [expr {$x + 0.2}] [expr {[lindex $span 1] - 0.1}]
}

# each unit's MID and G named in the top cell, for probes
for {set i 0} {$i < 7} {incr i} {
    set unit [lindex $units $i]
    set x [expr {$i * $pitch + $cx}]
    rect metal2 [expr {$x - 0.2}] [expr {$y_thin + 1.4}] [expr {$x + 0.2}] [expr {$y_thin + 1.8}]
    label ${unit}_MID c metal2
    set x [expr {$i * $pitch + $g_line}]
    rect metal2 [expr {$x - 0.2}] [expr {$y_thin - 0.2}] [expr {$x + 0.2}] [expr {$y_thin + 0.2}]
    label ${unit}_G c metal2
}

# drain bus on m3, m4 and m5 over the cascodes' drains
# At VPA 2.4 V the switch carries 14.2 mA on average (the pa bench's VPA power at tt) and,
# by the Class E waveform, about 22 mA RMS and 41 mA peak. SkyWater gives no current density;
# with the kit maintainers' estimates of 1.5 mA/um for met3 and met4 and 2.3 mA/um for met5,
# the 7.8 um of met3 and 8.2 um each of met4 and met5 carry 43 mA, so the row's end does too.
set bus_lo [expr {$y_thick + 0.7}]
set bus_hi [expr {$y_thick + 8.9}]
rect metal3 0 [expr {$y_thick + 0.9}] $row_width [expr {$y_thick + 8.7}]
rect metal4 0 $bus_lo $row_width $bus_hi
rect metal5 0 $bus_lo $row_width $bus_hi
rect via3 0.3 [expr {$y_thick + 1.0}] [expr {$row_width - 0.3}] [expr {$y_thick + 8.6}]
rect via4 0.5 [expr {$bus_lo + 0.5}] [expr {$row_width - 0.5}] [expr {$bus_hi - 0.5}]

# ports
set order 1
foreach {name layer x0 y0 x1 y1} [list \
        DRVM metal3 $left [lindex $line_drvm 0] [expr {$left + 1.0}] [lindex $line_drvm 1] \
        DRV0 metal3 $left [lindex $line_drv0 0] [expr {$left + 1.0}] [lindex $line_drv0 1] \
        DRV1 metal3 $left [lindex $line_drv1 0] [expr {$left + 1.0}] [lindex $line_drv1 1] \
        EN metal3 $left [lindex $line_en 0] [expr {$left + 1.0}] [lindex $line_en 1] \
        VCAS metal3 $left [lindex $line_vcas 0] [expr {$left + 1.0}] [lindex $line_vcas 1] \
        DRAIN metal5 0 $bus_lo 4.0 $bus_hi \
        DVDD metal3 $left [lindex $line_dvdd 0] [expr {$left + 1.0}] [lindex $line_dvdd 1] \
        VSS metal4 0 6.9 2.0 [expr {$y_thin - 0.35}]] {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $order
    incr order
}

save louvra_core
writeall force
gds write louvra_core.gds
quit -noprompt
