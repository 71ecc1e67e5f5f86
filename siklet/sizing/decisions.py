from pathlib import Path

from .. import spec


class DecisionError(spec.SpecError):
    """A decision file or kit input that can't be used, named by file and key, with what is allowed."""


def read_decisions(path, keys):
    """A decisions file as {dotted key: value as written}. `keys` maps each top-level key to None for
    a value, to the names of its own keys, or to a mapping of its own keys to the same; every fault is a
    DecisionError naming the file and key."""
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
        _take(path, section, data[section], names, raw)
    return raw


def _take(path, where, block, names, raw):
    if names is None:
        raw[where] = block
        return
    if not isinstance(names, dict):
        names = dict.fromkeys(names)
    if not isinstance(block, dict):
        raise DecisionError(path, where, f"must be a mapping, not {spec._shown(block)}", ", ".join(names))
    for key in block:
        if key not in names:
            raise DecisionError(path, f"{where}.{key}", "is not a known key", ", ".join(names))
    for key, inner in names.items():
        if key not in block:
            raise DecisionError(path, f"{where}.{key}", "is missing", "a value is required")
        _take(path, f"{where}.{key}", block[key], inner, raw)
