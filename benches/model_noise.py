"""model_noise: code noise sigma at 2 MOhm in range B, an estimate from .noise."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model_parameters import main as parameter_bench  # noqa: E402
from daesense.noise import ESTIMATE  # noqa: E402


def noise_figure(name):
    return name == "code_noise_lsb" or name.startswith("noise_")


if __name__ == "__main__":
    # The mismatch draws give the model's spread, which the noise estimate does not use. ngspice
    # has no periodic noise analysis and its devices are silent in transient, hence the heading.
    sys.exit(parameter_bench("model_noise", noise_figure, samples=0, heading=ESTIMATE))
