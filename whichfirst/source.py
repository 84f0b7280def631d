# Python sources of a cell

import importlib.util
import traceback


def execute(path, error):
    """Run a sizing table or recipe and return its upper-case names; a fault is one error naming the line."""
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
