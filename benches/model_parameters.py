"""model_parameters: the model's parameters at the sign-off tool's corner, printed as figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daesense.parameters import MISMATCH_SAMPLES, Corner, ParameterError, measure  # noqa: E402
from daesense.spice import SimulationError  # noqa: E402


def main(bench="model_parameters", chosen=None, samples=MISMATCH_SAMPLES, heading=None):
    """Runs the parameter bench in SIGNOFF_DIR and prints its figures, or those chosen."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder or not Path(folder).is_dir():
            raise ParameterError("SIGNOFF_DIR is not set to a folder")
        _, figures = measure(Corner.from_environment(), Path(folder) / "parameters", samples=samples)
    except (ParameterError, SimulationError, OSError, ValueError) as problem:
        print(f"{bench} failed: {problem}", file=sys.stderr)
        return 1
    if heading:
        print(f"{bench}: {heading}")
    for name, value in figures.items():
        if chosen is None or chosen(name):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
