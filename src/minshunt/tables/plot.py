"""Table plots"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from minshunt.kit.devices import PREFIX
from minshunt.tables.grid import MODELS, QUANTITIES


def _curves(line):
    """gm/ID, current density and gm/gds from the gm/ID peak up to the greatest VGS."""
    gm_id = line.grid_figure("gm_id")
    peak = int(np.argmax(gm_id))
    values = line.values[peak:]
    gain = values[:, QUANTITIES.index("gm")] / values[:, QUANTITIES.index("gds")]
    return gm_id[peak:], line.grid_figure("density")[peak:], gain


def plot_tables(tables, corner, temperature, vds, vsb, out):
    """One PNG a device type: current density and gm/gds against gm/ID, a curve a length, a column a finger width."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for model in MODELS:
        table = tables.table(model, corner)
        widths = table.grid.widths
        figure, axes = plt.subplots(2, len(widths), figsize=(4 * len(widths), 7), sharex=True, squeeze=False)
        for column, width in enumerate(widths):
            for length in table.grid.lengths:
                gm_id, density, gain = _curves(table.line(temperature, length, width, vds, vsb))
                axes[0, column].semilogy(gm_id, density, label=f"L {length:g} um")
                axes[1, column].semilogy(gm_id, gain, label=f"L {length:g} um")
            axes[0, column].set_title(f"finger width {width:g} um")
            axes[1, column].set_xlabel("gm/ID (1/V)")
        axes[0, 0].set_ylabel("ID/W (A/um)")
        axes[1, 0].set_ylabel("gm/gds")
        axes[0, -1].legend(fontsize="small")
        for axis in axes.flat:
            axis.grid(True, which="both", alpha=0.3)
        figure.suptitle(f"{model.removeprefix(PREFIX)}, {corner}, {temperature:g} C, VDS {vds:g} V, VSB {vsb:g} V")
        figure.tight_layout()
        path = out / f"{model.removeprefix(PREFIX)}_{corner}_{temperature:g}C.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)
    return written
