"""Cell descriptions in YAML, read and checked against the schema of their generator."""

import math
from dataclasses import dataclass
from pathlib import Path

import yaml

KIT = "sky130A"


class DesignError(Exception):
    """A description that can't be used, with the file, the key and the problem."""

    def __init__(self, path, key, problem):
        self.path = str(path)
        self.key = key
        self.problem = problem
        where = f"key '{key}'" if key else "file"
        super().__init__(f"{self.path}: {where}: {problem}")


@dataclass(frozen=True)
class Number:
    minimum: float | None = None
    maximum: float | None = None

    def check(self, path, key, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(path, key, f"expected a number, got {type(value).__name__} {value!r}")
        if not math.isfinite(value):
            raise DesignError(path, key, f"expected a finite number, got {value!r}")
        if self.minimum is not None and value < self.minimum:
            raise DesignError(path, key, f"{value} is below the smallest allowed value {self.minimum}")
        if self.maximum is not None and value > self.maximum:
            raise DesignError(path, key, f"{value} is above the largest allowed value {self.maximum}")
        return float(value)


@dataclass(frozen=True)
class Integer:
    minimum: int | None = None
    maximum: int | None = None
    even: bool = False

    def check(self, path, key, value):
        if isinstance(value, bool) or not isinstance(value, int):
            raise DesignError(path, key, f"expected a whole number, got {type(value).__name__} {value!r}")
        if self.minimum is not None and value < self.minimum:
            raise DesignError(path, key, f"{value} is below the smallest allowed value {self.minimum}")
        if self.maximum is not None and value > self.maximum:
            raise DesignError(path, key, f"{value} is above the largest allowed value {self.maximum}")
        if self.even and value % 2:
            raise DesignError(path, key, f"{value} is odd, and this count must be even")
        return value


@dataclass(frozen=True)
class Text:
    choices: tuple = ()

    def check(self, path, key, value):
        if not isinstance(value, str) or not value.strip():
            raise DesignError(path, key, f"expected text, got {type(value).__name__} {value!r}")
        if self.choices and value not in self.choices:
            raise DesignError(path, key, f"{value!r} is not one of {', '.join(self.choices)}")
        return value


@dataclass(frozen=True)
class TextList:
    def check(self, path, key, value):
        if not isinstance(value, list) or not value:
            raise DesignError(path, key, f"expected a list of names, got {type(value).__name__} {value!r}")
        for index, item in enumerate(value):
            Text().check(path, f"{key}[{index}]", item)
        if len(set(value)) != len(value):
            raise DesignError(path, key, "a name is listed twice")
        return list(value)


class DuplicateKey(Exception):
    def __init__(self, key, line):
        super().__init__(key, line)
        self.key = key
        self.line = line


class UniqueKeyLoader(yaml.SafeLoader):
    """A safe loader that refuses a key given twice in one mapping, where PyYAML would keep the last."""


def construct_unique_mapping(loader, node, deep=False):
    seen = set()
    for key_node, _ in node.value:
        if key_node.tag == "tag:yaml.org,2002:merge":
            continue
        key = loader.construct_object(key_node, deep=deep)
        if isinstance(key, (str, int, float, bool)) or key is None:
            if key in seen:
                raise DuplicateKey(key, key_node.start_mark.line + 1)
            seen.add(key)
    loader.flatten_mapping(node)
    return loader.construct_mapping(node, deep=deep)


UniqueKeyLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, construct_unique_mapping)


def check_mapping(path, prefix, schema, value):
    """Checks a mapping against a schema of key to checker (or nested schema)."""
    if not isinstance(value, dict):
        raise DesignError(path, prefix or None, f"expected a mapping, got {type(value).__name__}")
    checked = {}
    for key, rule in schema.items():
        full = f"{prefix}.{key}" if prefix else key
        if key not in value:
            raise DesignError(path, full, "missing")
        if isinstance(rule, dict):
            checked[key] = check_mapping(path, full, rule, value[key])
        else:
            checked[key] = rule.check(path, full, value[key])
    for key in value:
        if key not in schema:
            full = f"{prefix}.{key}" if prefix else key
            raise DesignError(path, full, "unknown key")
    return checked


COMMON = {
    "cell": Text(),
    "kit": Text(),
    "generator": Text(),
}


def load(path, registry):
    """Reads one description and returns it checked, as plain Python values.

    registry maps each generator name to its module, which holds the SCHEMA of the
    body and may hold a validate() for checks that span keys.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DesignError(path, None, f"can't be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DesignError(path, None, "is not UTF-8 text") from None
    try:
        raw = yaml.load(text, Loader=UniqueKeyLoader)
    except DuplicateKey as error:
        raise DesignError(path, str(error.key), f"is given twice (again at line {error.line})") from None
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}, column {mark.column + 1}" if mark else ""
        raise DesignError(path, None, f"is not valid YAML{where}") from None
    if not isinstance(raw, dict):
        raise DesignError(path, None, "must hold a mapping of keys to values")

    for key, rule in COMMON.items():
        if key not in raw:
            raise DesignError(path, key, "missing")
        rule.check(path, key, raw[key])
    if raw["kit"] != KIT:
        raise DesignError(path, "kit", f"kit {raw['kit']!r} is not {KIT}, the only kit this library draws for")
    if raw["cell"] != path.stem:
        raise DesignError(path, "cell", f"{raw['cell']!r} differs from the file's name {path.stem!r}")
    if raw["generator"] not in registry:
        raise DesignError(path, "generator", f"{raw['generator']!r} is not one of {', '.join(sorted(registry))}")

    module = registry[raw["generator"]]
    body = {key: value for key, value in raw.items() if key not in COMMON}
    checked = check_mapping(path, "", module.SCHEMA, body)
    checked.update({key: raw[key] for key in COMMON})
    checked["path"] = str(path)
    if hasattr(module, "validate"):
        module.validate(checked)
    return checked
