"""model_noise: code noise sigma at 2 MOhm in range B, an estimate from .noise."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daesense.noise import ESTIMATE  # noqa: E402
from daesense.parameters import Corner, ParameterError, measure  # noqa: E402
from daesense.spice import SimulationError  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder or not Path(folder).is_dir():
            raise ParameterError("SIGNOFF_DIR is not set to a folder")
        # the mismatch draws give the model's spread, which the noise estimate does not use
        _, figures = measure(Corner.from_environment(), Path(folder) / "parameters", samples=0)
    except (ParameterError, SimulationError, OSError, ValueError) as problem:
        print(f"model_noise failed: {problem}", file=sys.stderr)
        return 1

    # ngspice has no periodic noise analysis and its devices are silent in transient
    print(f"model_noise: {ESTIMATE}")
    for name, value in figures.items():
        if name == "code_noise_lsb" or name.startswith("noise_"):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
