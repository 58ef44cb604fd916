"""model_parameters: the model's parameters at the sign-off tool's corner, printed as figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daesense.parameters import Corner, ParameterError, measure  # noqa: E402
from daesense.spice import SimulationError  # noqa: E402


def run(folder):
    """Parameters and figures at the corner in the environment; other model benches call this too."""
    return measure(Corner.from_environment(), Path(folder) / "parameters")


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder or not Path(folder).is_dir():
            raise ParameterError("SIGNOFF_DIR is not set to a folder")
        _, figures = run(folder)
    except (ParameterError, SimulationError, OSError, ValueError) as problem:
        print(f"model_parameters failed: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
