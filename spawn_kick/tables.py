import math
from pathlib import Path


def write_csv(out, command, header, lines):
    """A CSV that names the command that wrote it on its first line."""
    text = [f"# written by {command}", ",".join(header), *lines]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(text) + "\n")


def read_csv(path, header, error, what):
    """The fields of each row after the header, with the place of the row; comment lines are passed over."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: cannot read the {what} ({failure.strerror})") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines or tuple(word.strip() for word in lines[0][1].split(",")) != tuple(header):
        raise error(f"{path}: the first row must be the header {','.join(header)}")
    rows = []
    for number, line in lines[1:]:
        where = f"{path}, line {number}"
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(header):
            raise error(f"{where}: needs {len(header)} fields, has {len(words)}")
        rows.append((where, words))
    return rows


def number(text, where, field, error):
    """A finite number from one field of a row, or the error class raised with the row's place."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {field} should be a number, not {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{where}: {field} should be a finite number, not {text!r}")
    return value


def code(text, where, field, error):
    """A trim code from 1 to 255 from one field of a row."""
    if not (text.isascii() and text.isdigit()) or not 1 <= int(text) <= 255:
        raise error(f"{where}: {field} should be a code from 1 to 255, not {text!r}")
    return int(text)
