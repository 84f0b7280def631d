# Python sources of a cell

import ast
import importlib.util
import traceback


def execute(path, error):
    """Run a sizing table or recipe and return its upper-case names; a fault is one error naming the line."""
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as fault:
        raise error(f"{path}: cannot read: {fault}") from None
    try:
        tree = ast.parse(text, filename=str(path))
    except SyntaxError as fault:
        raise error(f"{path}:{fault.lineno}: syntax error: {fault.msg}") from None
    repeated(path, tree, error)

    spec = importlib.util.spec_from_file_location(f"{path.stem}_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except SyntaxError as fault:
        raise error(f"{path}:{fault.lineno}: syntax error: {fault.msg}") from None
    except Exception as fault:
        line = next((frame.lineno for frame in reversed(traceback.extract_tb(fault.__traceback__))
                     if frame.filename == str(path)), "?")
        raise error(f"{path}:{line}: {type(fault).__name__}: {fault}") from None
    return {name: value for name, value in vars(module).items() if name.isupper()}


def assigned(node):
    """Names that one assignment statement binds."""
    if isinstance(node, ast.Assign):
        return [target.id for target in node.targets if isinstance(target, ast.Name)]
    if isinstance(node, (ast.AugAssign, ast.AnnAssign)) and isinstance(node.target, ast.Name):
        return [node.target.id]
    return []


def repeated(path, tree, error):
    """Refuse a dict key or a top-level name given twice, where Python would keep the last one."""
    # Name each dict by the innermost assignment that holds it
    owner = {}
    for node in ast.walk(tree):
        names = assigned(node)
        if names and node.value is not None:
            for inner in ast.walk(node.value):
                if isinstance(inner, ast.Dict):
                    owner[id(inner)] = names[0]

    # Check the constant keys of every dict
    for node in ast.walk(tree):
        if not isinstance(node, ast.Dict):
            continue
        seen = {}
        for key in node.keys:
            if not isinstance(key, ast.Constant):
                continue
            if key.value in seen:
                where = f" {owner[id(node)]}:" if id(node) in owner else ""
                raise error(f"{path}:{key.lineno}:{where} key {key.value!r} given twice (first on line "
                            f"{seen[key.value]}); Python would keep only the last")
            seen[key.value] = key.lineno

    # Check the upper-case names bound at the top
    bound = {}
    for node in tree.body:
        if isinstance(node, ast.AugAssign) or getattr(node, "value", None) is None:
            continue
        for name in assigned(node):
            grows = any(isinstance(inner, ast.Name) and inner.id == name for inner in ast.walk(node.value))
            if name.isupper() and name in bound and not grows:
                raise error(f"{path}:{node.lineno}: {name}: given twice (first on line {bound[name]}); "
                            "the second would replace the first")
            bound.setdefault(name, node.lineno)
