# ==============================================================================
# package_rules.py    Imports between the packages of fleck
# ==============================================================================
# Fleck architecture, Section 8: a block package imports from itself, from
# fleck/ and from fleck/spice/; fleck/studies/ may import every block
# package; and no module imports a private name of another package. The
# rules are read from each module's syntax tree, not by running it.

import ast
from pathlib import Path

BLOCKS = ("fleck.attenuator", "fleck.detector", "fleck.load")
BASE   = ("fleck", "fleck.spice")
ALLOWED = {
    "fleck":            BASE[:1],
    "fleck.spice":      BASE,
    "fleck.checks":     BASE + ("fleck.checks",),
    "fleck.views":      BASE + BLOCKS + ("fleck.views",),
    "fleck.studies":    BASE + BLOCKS + ("fleck.studies",),
    **{block: BASE + (block,) for block in BLOCKS},
}
COMMAND_LINE = "fleck.__main__"


class RuleError(Exception):
    """A package tree that the rules cannot be read from."""


def module_name(root, path):
    """Dotted name of a module file under the folder that holds fleck/."""
    parts = list(Path(path).relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def package_of(module, is_package=False):
    """The package that a module belongs to: fleck or one of its subpackages."""
    parts = module.split(".")
    if parts[0] != "fleck":
        return None
    if is_package:
        return ".".join(parts[:2])
    return ".".join(parts[:2]) if len(parts) > 2 else "fleck"


def _private(name):
    return name.startswith("_") and not (name.startswith("__") and name.endswith("__"))


def _resolve(module, node, is_package):
    """Absolute module of an ImportFrom node, relative imports included."""
    if not node.level:
        return node.module
    base = module.split(".")
    base = base if is_package else base[:-1]
    if node.level - 1 > len(base) - 1:
        raise RuleError(f"{module}: relative import above the package root")
    base = base[:len(base) - (node.level - 1)]
    return ".".join(base + ([node.module] if node.module else []))


def imports(root, path):
    """(line, module imported, name or None) for every fleck import of a file,
    with every private attribute read through an imported module."""
    path = Path(path)
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (OSError, UnicodeDecodeError, SyntaxError) as error:
        raise RuleError(f"{path}: cannot be read as Python ({error})") from None
    module = module_name(root, path)
    is_package = path.name == "__init__.py"
    found, aliases = [], {}
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name.split(".")[0] == "fleck":
                    found.append((node.lineno, alias.name, None))
                    if alias.asname:
                        aliases[alias.asname] = alias.name
        elif isinstance(node, ast.ImportFrom):
            source = _resolve(module, node, is_package)
            if not source or source.split(".")[0] != "fleck":
                continue
            for alias in node.names:
                target = f"{source}.{alias.name}"
                if (root / Path(*target.split("."))).with_suffix(".py").is_file() or \
                   (root / Path(*target.split("."))).is_dir():
                    found.append((node.lineno, target, None))
                    aliases[alias.asname or alias.name] = target
                else:
                    found.append((node.lineno, source, alias.name))
    for node in ast.walk(tree):
        if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) \
           and node.value.id in aliases and _private(node.attr):
            found.append((node.lineno, aliases[node.value.id], node.attr))
    return module, sorted(found, key=lambda item: (item[0], item[1], item[2] or ""))


def _module_package(root, module):
    path = root / Path(*module.split("."))
    return package_of(module, is_package=path.is_dir())


def faults(root):
    """Every import of a private name across packages and every import that
    Fleck architecture, Section 8 does not allow, as 'file:line: text'."""
    root = Path(root)
    files = sorted((root / "fleck").rglob("*.py"))
    if not files:
        raise RuleError(f"{root}: no fleck package to read")
    found = []
    for path in files:
        module, entries = imports(root, path)
        own = package_of(module, is_package=path.name == "__init__.py")
        if own not in ALLOWED:
            found.append(f"{path.relative_to(root)}:1: package {own} is not one of Section 8")
            continue
        for line, source, name in entries:
            other = _module_package(root, source)
            where = f"{path.relative_to(root)}:{line}"
            if other not in ALLOWED:
                found.append(f"{where}: imports {source}, which is no package of Section 8")
                continue
            if name and _private(name) and other != own:
                found.append(f"{where}: imports the private name {name} of {source}")
            message = f"{where}: {own} imports {source}"
            if other not in ALLOWED[own] and module != COMMAND_LINE and message not in found:
                found.append(message)
    return found
