import tomllib
from pathlib import Path

from lna_meas import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lna.toml"


def load(config=CONFIG):
    """Specification rows and corners of a sign-off configuration, its includes followed."""
    rows = []
    corners = []
    pending = [config]
    while pending:
        path = ROOT / pending.pop()
        try:
            with open(path, "rb") as stream:
                data = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"{path}: can't read ({error})") from None
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
        rows += data.get("spec", [])
        corners += data.get("corner", [])
    return rows, corners
