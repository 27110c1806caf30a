# ----------------------------------------------------------------------------
# corners.py    corners read from the locked limits file
# ----------------------------------------------------------------------------

import dataclasses
import tomllib
from pathlib import Path

from . import CharacteriseError

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "elm_watch.limits.toml"


@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    params:  dict = dataclasses.field(default_factory=dict, compare=False, hash=False)

    @property
    def section(self):
        return f"mos_{self.process}"


def read(path=LIMITS):
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"corners: {error}") from error
    if not entries:
        raise CharacteriseError(f"corners: {path} holds no [[corner]]")
    try:
        return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), dict(entry.get("params", {})))
                for entry in entries]
    except (KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"corners: garbled [[corner]] in {path}: {error!r}") from error


def by_name(name, path=LIMITS):
    found = {corner.name: corner for corner in read(path)}
    if name not in found:
        raise CharacteriseError(f"no corner {name}; the limits file has {', '.join(found)}")
    return found[name]
