"""Tables of a signoff configuration and of the files it includes."""

import tomllib


class ConfigError(Exception):
    pass


def tables(path, kinds=("spec", "corner")):
    """{kind: [table, ...]} over the configuration and its includes, includes first."""
    found = {kind: [] for kind in kinds}

    def read(name):
        try:
            with open(name, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ConfigError(f"cannot read {name}: {error}")
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            read(other)
        for kind in kinds:
            found[kind] += data.get(kind, [])

    read(path)
    return found


def rows(path):
    """[[spec]] rows by name, from the configuration and its includes."""
    return {spec["name"]: spec for spec in tables(path, ("spec",))["spec"]}
