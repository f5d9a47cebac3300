"""A small Liberty reader (groups, simple and complex attributes) for comparisons and tests.

`read_cells(path, names)` parses only the named cells' groups, so reading the kit's large files
stays fast. Tables come back as numpy arrays with their index vectors.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import HushwireError

_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))',
                  re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)     # simple: name -> value (str)
    complex: dict = field(default_factory=dict)   # complex: name -> list of arg lists
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or
                                                              (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        g = self.find(kind, name)
        if len(g) != 1:
            raise HushwireError(f"Liberty group {self.kind}({self.args}): expected one {kind}"
                                f"{'(' + name + ')' if name else ''}, found {len(g)}")
        return g[0]

    def table(self, kind):
        """(index_1, index_2, values) of a table group kind in this group."""
        t = self.one(kind)
        i1 = _floats(t.complex.get("index_1", [[""]])[0])
        i2 = _floats(t.complex.get("index_2", [[""]])[0])
        rows = [_floats([v]) for v in t.complex["values"][0]]
        vals = np.array(rows, dtype=float)
        if len(i1) and len(i2):
            vals = vals.reshape(len(i1), len(i2))
        return np.array(i1), np.array(i2), vals


def _floats(args):
    out = []
    for a in args:
        for s in str(a).replace('"', "").split(","):
            s = s.strip()
            if s:
                out.append(float(s))
    return out


def _tokens(text):
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise HushwireError(f"Liberty: cannot tokenise near '{text[pos:pos + 40]}'")
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        if m.group(2):
            yield ("str", m.group(2)[1:-1])
        elif m.group(4):
            yield (m.group(4), m.group(4))
        elif m.group(5):
            yield ("word", m.group(5))


def parse(text):
    """Parse Liberty text into a root Group (kind 'root')."""
    toks = list(_tokens(text))
    root = Group("root", [])
    stack = [root]
    i = 0
    while i < len(toks):
        t, v = toks[i]
        if t == "}":
            stack.pop()
            i += 1
            if i < len(toks) and toks[i][0] == ";":
                i += 1
            continue
        if t != "word":
            raise HushwireError(f"Liberty: unexpected '{v}'")
        name = v
        nt = toks[i + 1][0] if i + 1 < len(toks) else None
        if nt == ":":
            j = i + 2
            vals = []
            while toks[j][0] not in (";", "}") and not (toks[j][0] == "word" and j > i + 2 and
                                                         toks[j + 1][0] == ":"):
                vals.append(toks[j][1])
                j += 1
            stack[-1].attrs[name] = " ".join(vals)
            i = j + 1 if toks[j][0] == ";" else j
        elif nt == "(":
            j = i + 2
            args = []
            while toks[j][0] != ")":
                if toks[j][0] != ",":
                    args.append(toks[j][1])
                j += 1
            j += 1
            if j < len(toks) and toks[j][0] == "{":
                g = Group(name, args)
                stack[-1].groups.append(g)
                stack.append(g)
                i = j + 1
            else:
                stack[-1].complex.setdefault(name, []).append(args)
                i = j + 1 if j < len(toks) and toks[j][0] == ";" else j
        else:
            raise HushwireError(f"Liberty: cannot read statement starting '{name}'")
    return root


def _cell_block(text, name):
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text)
    if not m:
        return None
    depth, k = 1, m.end()
    while depth:
        nb = text.find("{", k)
        ne = text.find("}", k)
        if ne < 0:
            raise HushwireError(f"Liberty: unterminated cell {name}")
        if 0 <= nb < ne:
            depth += 1
            k = nb + 1
        else:
            depth -= 1
            k = ne + 1
    return text[m.start():k]


_TEXT_CACHE = {}


def read_cells(path, names):
    """{name: Group(cell)} for the named cells of a Liberty file; a missing cell is an error."""
    path = Path(path)
    if not path.is_file():
        raise HushwireError(f"Liberty file not found: {path}")
    key = (str(path), path.stat().st_mtime)
    text = _TEXT_CACHE.get(key)
    if text is None:
        text = path.read_text(errors="replace")
        _TEXT_CACHE.clear()
        _TEXT_CACHE[key] = text
    out = {}
    for n in names:
        blk = _cell_block(text, n)
        if blk is None:
            raise HushwireError(f"{path}: no cell {n}")
        out[n] = parse(blk).groups[0]
    return out


def cell_names(path):
    return re.findall(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)', Path(path).read_text(errors="replace"))


def read_library(path):
    return parse(Path(path).read_text(errors="replace")).groups[0]
