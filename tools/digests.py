# ----------------------------------------------------------------------------
# digests.py    input digests recorded in generated documents
# ----------------------------------------------------------------------------

import hashlib
import re
from pathlib import Path

HEADING = ".. inputs (sha256)"
INDENT  = "   "
DIGEST  = re.compile(r"[0-9a-f]{64}")
INCLUDE = re.compile(r"^\.include\s+(\S+)$", re.IGNORECASE)


class DigestError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Digests
# ----------------------------------------------------------------------------

def of_text(text):
    return hashlib.sha256(text.encode()).hexdigest()


def of_file(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise DigestError(f"cannot read {path}: {error.strerror}")


def of_deck(deck, root):
    """Digest of a deck with each absolute include under root named by its path
    from root and the digest of the file, so the clone's location drops out.

    Includes outside root, such as the model library, stay as written."""
    root  = Path(root).resolve()
    lines = []
    for line in deck.splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            path = Path(match.group(1).strip("'\""))
            if path.is_absolute() and path.resolve().is_relative_to(root):
                line = f".include {path.resolve().relative_to(root)} {of_file(path)}"
        lines.append(line)
    return of_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def block(entries):
    """A reST comment naming each input and its digest."""
    entries = list(entries)
    if not entries:
        raise DigestError("no inputs to record")
    width = max(len(label) for label, _ in entries)
    return [HEADING] + [f"{INDENT}{label.ljust(width)}  {digest}" for label, digest in entries]


def read(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DigestError(f"cannot read {path}: {error.strerror}")
    if lines.count(HEADING) != 1:
        raise DigestError(f"{path} holds {lines.count(HEADING)} '{HEADING}' blocks, not one")

    start, found = lines.index(HEADING) + 1, {}
    for number, line in enumerate(lines[start:], start + 1):
        if not line.startswith(INDENT):
            break
        words = line.split()
        if len(words) < 2 or not DIGEST.fullmatch(words[-1]):
            raise DigestError(f"{path} line {number}: cannot read '{line.strip()}'")
        label = " ".join(words[:-1])
        if label in found:
            raise DigestError(f"{path} line {number}: {label} is recorded twice")
        found[label] = words[-1]
    if not found:
        raise DigestError(f"{path} records no inputs under '{HEADING}'")
    return found


def check(path, entries):
    """Stops unless the record of path names exactly these inputs with these digests."""
    recorded, current = read(path), dict(entries)
    problems  = [f"{label} has changed" for label in current
                 if label in recorded and recorded[label] != current[label]]
    problems += [f"{label} is not recorded" for label in current if label not in recorded]
    problems += [f"{label} is recorded but no longer read" for label in recorded if label not in current]
    if problems:
        raise DigestError(f"{path} was written from other inputs: {'; '.join(problems)}")
