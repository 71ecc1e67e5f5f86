from pathlib import Path

from .. import spec


class DecisionError(spec.SpecError):
    """A decision file or kit input that can't be used, named by file and key, with what is allowed."""


def read_decisions(path, keys):
    """A decisions file as {dotted key: value as written}. `keys` maps each top-level key to None for
    a value or to the names of its own keys; every fault is a DecisionError naming the file and key."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as e:
        raise DecisionError(path, "(file)", f"can't be read: {e.strerror}") from None
    except UnicodeDecodeError:
        raise DecisionError(path, "(file)", "is not UTF-8 text") from None
    data = spec.read_yaml(path, text, DecisionError)

    if not isinstance(data, dict):
        raise DecisionError(path, "(file)", f"must be a mapping, not {spec._shown(data)}", ", ".join(keys))
    for section in data:
        if section not in keys:
            raise DecisionError(path, section, "is not a known section", ", ".join(keys))
    raw = {}
    for section, names in keys.items():
        if section not in data:
            raise DecisionError(path, section, "is missing", ", ".join(names) if names else "a value is required")
        block = data[section]
        if names is None:
            raw[section] = block
            continue
        if not isinstance(block, dict):
            raise DecisionError(path, section, f"must be a mapping, not {spec._shown(block)}", ", ".join(names))
        for key in block:
            if key not in names:
                raise DecisionError(path, f"{section}.{key}", "is not a known key", ", ".join(names))
        for key in names:
            if key not in block:
                raise DecisionError(path, f"{section}.{key}", "is missing", "a value is required")
            raw[f"{section}.{key}"] = block[key]
    return raw
