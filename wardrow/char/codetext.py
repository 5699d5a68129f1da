"""The code of a Python module as one text, the same under any Python the Makefile accepts (3.11
to 3.13): the digest of the characterizer in every Liberty's provenance trailer is taken over it.

ast.dump's text is not that: Python 3.12 adds `type_params=[]` to every function and class, 3.13
leaves out empty lists, and its repr() of text follows each version's Unicode tables. So the
text is written here, node by node, in the form Python 3.11's ast.dump gives (fields by name,
no positions, an optional field that is None left out), with the fields later Pythons added left
out, the empty text part 3.12 writes after some f-string format specs left out, and non-ASCII
text as ascii() writes it. Comments, layout and docstrings are not in it.

Standard library only: `python wardrow/char/codetext.py ROOT FILE...` prints the digest of the
files under any interpreter, without the project's packages (tests/test_provenance_python.py)."""
import ast
import hashlib
import sys
from pathlib import Path

LATER_FIELDS = {"type_params"}          # added by Python 3.12 (PEP 695); none of our code has one


def _write(node):
    if isinstance(node, ast.AST):
        cls, args = type(node), []
        for name in node._fields:
            if name in LATER_FIELDS or not hasattr(node, name):
                continue
            value = getattr(node, name)
            if value is None and getattr(cls, name, ...) is None:
                continue                # an optional field left empty, as 3.11's ast.dump leaves it out
            if isinstance(node, ast.JoinedStr) and name == "values":
                value = [v for v in value if not (isinstance(v, ast.Constant) and v.value == "")]
            args.append(f"{name}={_write(value)}")
        return f"{cls.__name__}({', '.join(args)})"
    if isinstance(node, list):
        return "[" + ", ".join(_write(v) for v in node) + "]"
    if isinstance(node, str) and not node.isascii():
        return ascii(node)
    return repr(node)


def without_docstrings(tree):
    """The tree with the docstring of every module, class and function taken out."""
    for node in ast.walk(tree):
        body = getattr(node, "body", None)
        if isinstance(body, list) and body and isinstance(body[0], ast.Expr) \
                and isinstance(body[0].value, ast.Constant) and isinstance(body[0].value.value, str):
            node.body = body[1:] or [ast.Pass()]
    return tree


def code(path, write=_write):
    """A Python module's code without comments, docstrings or layout (bytes); a template as it is."""
    text = Path(path).read_text()
    if not str(path).endswith(".py"):
        return text.encode()
    return write(without_docstrings(ast.parse(text))).encode()


def digest(paths, write=_write):
    """16 hex digits of the files' code, in their order."""
    return hashlib.sha256(b"\0".join(code(p, write) for p in paths)).hexdigest()[:16]


if __name__ == "__main__":
    # python codetext.py [--ast-dump] ROOT FILE...: the digest (with --ast-dump: over ast.dump's
    # text instead, to show that one differs between Python versions)
    args = sys.argv[1:]
    writer = ast.dump if args[:1] == ["--ast-dump"] else _write
    args = args[1:] if writer is ast.dump else args
    print(digest([Path(args[0]) / f for f in args[1:]], writer))
