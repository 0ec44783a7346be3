# ----------------------------------------------------------------------------
# plots.py  datasheet curves from the sign-off run's files
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lbg.measure import read_wrdata  # noqa: E402

RUN = Path("build/signoff/lectern_bandgap_schematic/spec")
OUT = Path(__file__).resolve().parent


def save(figure, axes, title, name):
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / name)


def vref_over_temperature():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for code in (0, 4, 8, 12, 15):
        data = read_wrdata(RUN / "trim" / "tt" / f"code{code:02d}.dat", ["op_temp", "v(vref)"])
        axes.plot(data["op_temp"], data["v(vref)"] * 1e3, marker=".", label=f"code {code}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    save(figure, axes, "VREF over temperature, tt, 1.8 V, schematic, resistor TC restored", "vref_temperature.png")


def start_up():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    data = read_wrdata(RUN / "startup" / "tt_ramp_us_1" / "settle.dat", ["time", "v(vdd)", "v(vref)"])
    for name in ("v(vdd)", "v(vref)"):
        axes.plot(data["time"] * 1e6, data[name], label=name)
    axes.set_xlim(0, 30)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    save(figure, axes, "Start-up from a 1 us supply ramp, tt, schematic", "startup.png")


if __name__ == "__main__":
    vref_over_temperature()
    start_up()
