import dataclasses
import re

import numpy as np


class RawFormatError(ValueError):
    pass


@dataclasses.dataclass
class Plot:
    title: str
    name: str
    vectors: dict            # name -> ndarray, in the file's order; a repeated name gets '#2', '#3'
    types: dict              # name -> ngspice's type word

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise KeyError(f"no vector {name!r} in plot {self.name!r} (has {len(self.vectors)}: {', '.join(list(self.vectors)[:6])} ...)") from None


def _number(word, complex_values):
    try:
        if complex_values:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawFormatError(f"not a number in the values: {word!r}") from None


def _unique(name, taken):
    if name not in taken:
        return name
    count = 2
    while f"{name}#{count}" in taken:
        count += 1
    return f"{name}#{count}"


def parse_ascii(text):
    """Every plot of an ASCII rawfile as ngspice's write makes it (several may follow one another)."""
    if "Binary:" in text:
        raise RawFormatError("binary rawfile: write it with 'set filetype=ascii'")
    lines = text.split("\n")
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            if lines[index].strip() and not plots:
                raise RawFormatError(f"not an ngspice ASCII rawfile: starts with {lines[index][:60]!r}")
            index += 1
            continue
        header = {"Title": lines[index][6:].strip()}
        index += 1
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise RawFormatError("rawfile header lacks 'No. Variables' or 'No. Points'") from None
        if index >= len(lines):
            raise RawFormatError("rawfile has no 'Variables:' section")
        index += 1
        names, types = [], {}
        for line in lines[index:index + count]:
            fields = [field for field in line.strip("\n").split("\t") if field != ""]
            if len(fields) < 3:
                fields = line.split()
                if len(fields) < 3:
                    raise RawFormatError(f"garbled variable line: {line!r}")
                fields = [fields[0], " ".join(fields[1:-1]), fields[-1]]
            name = _unique(fields[1].strip(), names)
            names.append(name)
            types[name] = fields[2].strip()
        index += count
        if len(names) != count or index >= len(lines) or not lines[index].startswith("Values:"):
            raise RawFormatError("rawfile variables section is cut short or has no 'Values:'")
        index += 1
        words = []
        while index < len(lines) and not lines[index].startswith("Title:"):
            words.extend(lines[index].split())
            index += 1
        if len(words) != points * (count + 1):
            raise RawFormatError(f"rawfile plot {header.get('Plotname', '?')!r} should hold {points} points of {count} values, "
                                 f"found {len(words)} words: the file is cut short or garbled")
        complex_values = "complex" in header.get("Flags", "").lower()
        table = np.empty((points, count), dtype=complex if complex_values else float)
        for point in range(points):
            row = words[point * (count + 1):(point + 1) * (count + 1)]
            if row[0] != str(point):
                raise RawFormatError(f"rawfile point {point} is numbered {row[0]!r}")
            table[point] = [_number(word, complex_values) for word in row[1:]]
        plots.append(Plot(header["Title"], header.get("Plotname", ""), {name: table[:, column] for column, name in enumerate(names)}, types))
    if not plots:
        raise RawFormatError("no plot found: the rawfile is empty")
    return plots


def read_ascii(path):
    try:
        text = open(path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise RawFormatError(f"cannot read rawfile {path}: {error.strerror}") from None
    return parse_ascii(text)


def is_rawfile(text):
    return bool(re.search(r"(?m)^Title:", text)) and bool(re.search(r"(?m)^Variables:", text))
