"""ring_mux2_1 bench"""

import sys

from gimux.structures import bench
from gimux.structures.ring import ring_mux2_1

if __name__ == "__main__":
    try:
        found = bench.ring_figures(ring_mux2_1(), bench.environment())
    except bench.BenchError as error:
        sys.exit(f"ring_mux2_1: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
