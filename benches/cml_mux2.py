"""gimux_cml_mux2 bench"""

import sys

from gimux.mcml import bench, figures

if __name__ == "__main__":
    try:
        found = bench.mux_figures(bench.environment(), bench.sizing())
    except (bench.BenchError, figures.FigureError) as error:
        sys.exit(f"cml_mux2: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
