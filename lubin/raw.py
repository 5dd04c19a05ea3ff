# ------------------------------------------------------------------------------
# raw.py   readers for ngspice binary raw and wrdata files
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


@dataclass
class Waveforms:
    title: str
    plotname: str
    names: list[str]
    vectors: dict[str, np.ndarray] = field(repr=False)

    @property
    def time(self) -> np.ndarray:
        return self[self.names[0]]

    def __getitem__(self, name: str) -> np.ndarray:
        key = self._lookup(name)
        if key is None:
            raise KeyError(f"no vector {name!r} in {self.plotname!r} "
                           f"(has {', '.join(self.names)})")
        return self.vectors[key]

    def __contains__(self, name: str) -> bool:
        return self._lookup(name) is not None

    def _lookup(self, name: str) -> str | None:
        # A node can be asked for as "out" or "v(out)", in any case
        wanted = name.strip().lower()
        for key in self.names:
            plain = key.lower()
            if plain == wanted or plain == f"v({wanted})":
                return key
        return None


# ------------------------------------------------------------------------------
# Binary raw
# ------------------------------------------------------------------------------

def read_raw_plots(path: str | Path, repeated: bool = False) -> list[Waveforms]:
    """Every plot of a raw file. With repeated, a name that comes again gets #2, #3 and so on,
    as the noise generators of an OSDI device can."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise ValueError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not blob:
        raise ValueError(f"{path}: raw file is empty")

    plots = []
    offset = 0
    while offset < len(blob):
        plot, offset = _read_plot(blob, offset, path, repeated)
        plots.append(plot)
    return plots


def read_raw(path: str | Path) -> Waveforms:
    plots = read_raw_plots(path)
    if len(plots) != 1:
        raise ValueError(f"{path}: raw file holds {len(plots)} plots, "
                         "read it with read_raw_plots")
    return plots[0]


def _read_plot(blob: bytes, offset: int, path: Path, repeated: bool = False) -> tuple[Waveforms, int]:
    marker = blob.find(b"Binary:\n", offset)
    if marker < 0:
        if b"Values:" in blob[offset:]:
            raise ValueError(f"{path}: ASCII raw file, write it with "
                             "'set filetype=binary'")
        raise ValueError(f"{path}: no 'Binary:' section, not an ngspice raw file "
                         "or truncated in its header")
    try:
        header = blob[offset:marker].decode("ascii")
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: garbled raw header at byte "
                         f"{offset + error.start}") from error

    # Header fields
    fields = {}
    lines = header.splitlines()
    variable_lines = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            variable_lines = lines[number + 1:]
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise ValueError(f"{path}: garbled raw header line {line!r}")
        fields[key.strip().lower()] = value.strip()

    for key in ("flags", "no. variables", "no. points"):
        if key not in fields:
            raise ValueError(f"{path}: raw header has no '{key}' field")
    flags = fields["flags"].lower().split()
    if "real" not in flags:
        raise ValueError(f"{path}: raw plot flags {fields['flags']!r}, "
                         "only real data can be read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError as error:
        raise ValueError(f"{path}: garbled variable or point count") from error
    if count < 1 or points < 0:
        raise ValueError(f"{path}: {count} variables and {points} points in header")

    # Variable list
    names = []
    for line in variable_lines:
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        name = parts[1]
        if repeated:
            seen = sum(1 for known in names if known.split("#")[0].lower() == name.lower())
            name = f"{name}#{seen + 1}" if seen else name
        names.append(name)
    if len(names) != count:
        raise ValueError(f"{path}: header lists {len(names)} variables, "
                         f"expected {count}")
    if len(set(name.lower() for name in names)) != count:
        raise ValueError(f"{path}: repeated variable name in raw header")

    # Data block
    start = marker + len(b"Binary:\n")
    size = 8 * count * points
    if len(blob) - start < size:
        raise ValueError(f"{path}: truncated raw file, {points} points need "
                         f"{size} bytes of data, found {len(blob) - start}")
    table = np.frombuffer(blob, dtype="<f8", count=count * points, offset=start)
    table = table.reshape(points, count)
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise ValueError(f"{path}: non-finite value in {names[column]} "
                         f"at point {row}")

    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    plot = Waveforms(fields.get("title", ""), fields.get("plotname", ""),
                     names, vectors)
    end = start + size
    while end < len(blob) and blob[end:end + 1] in (b"\n", b"\r"):
        end += 1
    return plot, end


# ------------------------------------------------------------------------------
# wrdata text
# ------------------------------------------------------------------------------

def read_wrdata(path: str | Path, names: list[str] | None = None) -> Waveforms:
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except OSError as error:
        raise ValueError(f"{path}: cannot read wrdata file ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: garbled wrdata file, non-ASCII byte at "
                         f"{error.start}") from error

    rows = []
    header = None
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        parts = line.split()
        if not parts:
            continue
        try:
            values = [float(part) for part in parts]
        except ValueError:
            # Only the first line may be the name row of 'set wr_vecnames'
            if header is None and not rows:
                header = parts
                continue
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if width is None:
            width = len(values)
        elif len(values) != width:
            raise ValueError(f"{path}:{number}: {len(values)} columns, "
                             f"expected {width}")
        if not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data rows in wrdata file")
    table = np.array(rows)

    if header is not None and len(header) != width:
        raise ValueError(f"{path}: name row has {len(header)} names for "
                         f"{width} columns")

    # Column layout
    # Plain wrdata repeats the scale before every vector, while wr_singlescale
    # writes it once. The name row or the caller's names tell the two apart.
    if header is not None:
        paired = width % 2 == 0 and all(
            header[column].lower() == header[0].lower()
            for column in range(0, width, 2))
        scale = header[0]
        labels = header[1::2] if paired else header[1:]
    else:
        if names is None:
            raise ValueError(f"{path}: wrdata file has no name row, "
                             "pass the vector names")
        if width == 2 * len(names):
            paired = True
        elif width == len(names) + 1:
            paired = False
        else:
            raise ValueError(f"{path}: {width} columns do not fit "
                             f"{len(names)} names")
        scale = "time"
        labels = list(names)

    if names is not None and [n.lower() for n in names] != [n.lower() for n in labels]:
        raise ValueError(f"{path}: file holds {labels}, expected {list(names)}")

    if paired:
        scales = table[:, 0::2]
        if not np.all(scales == scales[:, :1]):
            raise ValueError(f"{path}: scale columns differ between vectors")
        data = table[:, 1::2]
    else:
        data = table[:, 1:]

    vectors = {scale: table[:, 0].copy()}
    for column, label in enumerate(labels):
        vectors[label] = data[:, column].copy()
    if len(vectors) != len(labels) + 1:
        raise ValueError(f"{path}: repeated vector name in {labels}")
    return Waveforms("", "wrdata", [scale, *labels], vectors)
