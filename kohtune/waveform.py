"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Waveform:
    path: Path
    names: tuple[str, ...]
    columns: dict[str, np.ndarray]

    @property
    def scale_name(self) -> str:
        return self.names[0]

    @property
    def scale(self) -> np.ndarray:
        return self.columns[self.names[0]]

    def __getitem__(self, name: str) -> np.ndarray:
        if name not in self.columns:
            raise WaveformError(
                f"{self.path}: no column {name} (columns are {', '.join(self.names)})"
            )
        return self.columns[name]


def read_wrdata(path, required=()) -> Waveform:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: file not found") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    # header
    _, names = lines[0]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column name in header {' '.join(names)}")
    rows = lines[1:]
    if not rows:
        raise WaveformError(f"{path}: header but no data")

    # data rows
    values = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}"
            )
        for column, field in enumerate(fields):
            try:
                values[index, column] = float(field)
            except ValueError:
                raise WaveformError(f"{path}:{number}: {field!r} is not a number") from None
    if not np.all(np.isfinite(values)):
        row = int(np.nonzero(~np.all(np.isfinite(values), axis=1))[0][0])
        raise WaveformError(f"{path}:{rows[row][0]}: value is not finite")

    # scale must rise
    steps = np.diff(values[:, 0])
    if np.any(steps <= 0):
        row = int(np.nonzero(steps <= 0)[0][0]) + 1
        hint = ""
        if values[row, 0] == values[row - 1, 0]:
            hint = ", so write it with more digits (set numdgt=15)"
        raise WaveformError(
            f"{path}:{rows[row][0]}: {names[0]} does not increase "
            f"({values[row - 1, 0]:.9g} then {values[row, 0]:.9g}){hint}"
        )

    waveform = Waveform(
        path=path,
        names=tuple(names),
        columns={name: values[:, column].copy() for column, name in enumerate(names)},
    )
    missing = [name for name in required if name not in waveform.columns]
    if missing:
        raise WaveformError(
            f"{path}: no column {', '.join(missing)} (columns are {', '.join(names)})"
        )
    return waveform
