"""Model parameter file"""

from dataclasses import dataclass, field
from pathlib import Path

from . import search

SCALARS = ("t0", "tau", "v1", "code_delay")


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    vth0: dict
    step: dict
    t0: float
    tau: float
    v1: float
    code_delay: float
    notes: list = field(default_factory=list)

    def lines(self):
        lines = [f"# {note}" for note in self.notes]
        for n in range(search.SLICES):
            lines.append(f"vth0 {n} {self.vth0[n]:.9g}")
            lines.append(f"step {n} {self.step[n]:.9g}")
        lines += [f"t0 {self.t0:.6g}", f"tau {self.tau:.6g}", f"v1 {self.v1:.6g}", f"code_delay {self.code_delay:.6g}"]
        return lines

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(self.lines()) + "\n")
        return path


def read_parameters(path):
    """A parameter file read with the model's rules: every entry once, nothing else."""
    path = Path(path)
    vth0, step, scalars = {}, {}, {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        fields = text.split("#", 1)[0].split()
        if not fields:
            continue
        key = fields[0]
        try:
            if key in ("vth0", "step") and len(fields) == 3:
                n = int(fields[1])
                if not 0 <= n < search.SLICES:
                    raise ValueError(f"slice {n}")
                table = vth0 if key == "vth0" else step
                if n in table:
                    raise ValueError(f"{key} {n} given twice")
                table[n] = float(fields[2])
            elif key in SCALARS and len(fields) == 2:
                if key in scalars:
                    raise ValueError(f"{key} given twice")
                scalars[key] = float(fields[1])
            else:
                raise ValueError(f"cannot read {text.strip()!r}")
        except ValueError as error:
            raise ParameterError(f"{path} line {number}: {error}") from None
    missing = [f"vth0 {n}" for n in range(search.SLICES) if n not in vth0]
    missing += [f"step {n}" for n in range(search.SLICES) if n not in step]
    missing += [key for key in SCALARS if key not in scalars]
    if missing:
        raise ParameterError(f"{path}: no {', '.join(missing)}")
    return Parameters(vth0, step, scalars["t0"], scalars["tau"], scalars["v1"], scalars["code_delay"])
