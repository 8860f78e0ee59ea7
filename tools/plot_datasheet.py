#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py : datasheet curves from a sign-off run's folders
# ============================================================================

import argparse
import contextlib
import io
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                    # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench                                 # noqa: E402
from pilotpump import model                        # noqa: E402
from waveform import read_columns                  # noqa: E402

CORNERS = {"tt_3v3_27c": "tt, 3.3 V, 27 C", "ss_3v0_m40c": "ss, 3.0 V, -40 C", "ff_3v6_85c": "ff, 3.6 V, 85 C"}
COLOURS = {"tt_3v3_27c": "tab:blue", "ss_3v0_m40c": "tab:green", "ff_3v6_85c": "tab:red"}
CURVE   = re.compile(r"^#\s*([-+]\d+) ps\s+transistors\s+(\S+) uA\s+model\s+(\S+) uA", re.MULTILINE)
VTUNE   = re.compile(r"^#\s*vtune (\S+) V\s+net (\S+) uA", re.MULTILINE)
CODE    = re.compile(r"^#\s*code (\d+) current (\S+) uA", re.MULTILINE)
SIZE    = (5.0, 3.2)


class PlotError(Exception):
    pass


def text(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text()


def figures(path):
    found = (model_bench.FIGURE.match(line) for line in text(path).splitlines())
    return {match.group(1): float(match.group(2)) for match in found
            if match and re.fullmatch(r"[-+0-9.eE]+", match.group(2))}


def corner_folders(bench):
    folders = {corner: bench / corner for corner in CORNERS if (bench / corner).is_dir()}
    if not folders:
        raise PlotError(f"{bench} holds no corner")
    return folders


def sample_folders(bench):
    """Each corner's mismatch-sample folders (CORNER_sample_N)."""
    folders = {corner: sorted(bench.glob(f"{corner}_sample_*")) for corner in CORNERS}
    folders = {corner: found for corner, found in folders.items() if found}
    if not folders:
        raise PlotError(f"{bench} holds no mismatch sample")
    return folders


def label(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)


def save(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Average current against phase error
# ----------------------------------------------------------------------------
def zero_pump(folder, millivolts):
    """The model's pump of the zero cycle at one VTUNE, from the block runs' files."""
    printed = {name: str(value) for name, value in figures(folder / "blocks.log").items()}
    columns = read_columns(folder / f"blocks_{millivolts}", model_bench.COLUMNS)
    with contextlib.redirect_stdout(io.StringIO()):
        return model_bench.pump_at(columns, model_bench.block_schedule(), millivolts, printed,
                                   model_bench.number(printed, "supply_v"))


def offset_pump(folder, millivolts):
    """The model's pump with its edges read at the static offset.

    The offset run's file holds its last cycle read, which the bench's log
    counts and whose phase it prints."""
    log = text(folder / "command.log")
    reads = len(re.findall(rf"^#\s*{millivolts} mV\s+read at", log, re.MULTILINE))
    printed = figures(folder / "command.log")
    name = f"read_phase_{millivolts}_ps"
    if not reads or name not in printed:
        raise PlotError(f"{folder / 'command.log'} holds no read at the offset for {millivolts} mV")
    supply = figures(folder / "blocks.log")["supply_v"]
    columns = read_columns(folder / f"offset_{millivolts}", model_bench.COLUMNS)
    reading = model_bench.Reading(columns, model_bench.OFFSET_SETTLE + reads, printed[name], supply,
                                  zero_pump(folder, millivolts))
    if abs(reading.offset_ps - printed[f"offset_{millivolts}_ps"]) > 0.01:
        raise PlotError(f"{folder}: the offset read again, {reading.offset_ps:.3f} ps, is not the "
                        f"bench's {printed[f'offset_{millivolts}_ps']:.3f} ps")
    return reading.pump


def plot_curve(run, out, note):
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    for corner, folder in corner_folders(run / "pilotpump/spec/model").items():
        points = [(int(ps), float(t), float(m)) for ps, t, m in CURVE.findall(text(folder / "command.log"))]
        if not points:
            raise PlotError(f"{folder / 'command.log'} holds no curve")
        pump = zero_pump(folder, model_bench.CURVE_MV)
        for axes, span in ((whole, 500), (zoom, 30)):
            phases = [span * (k / 100 - 1) for k in range(201)]
            axes.plot(phases, [model.average_current_a(pump, ps * 1e-12) * 1e6 for ps in phases],
                      color=COLOURS[corner], linewidth=1, label=f"model, {CORNERS[corner]}")
            shown = [(ps, t) for ps, t, _ in points if abs(ps) <= span]
            axes.plot([ps for ps, _ in shown], [t for _, t in shown], "o", color=COLOURS[corner],
                      markersize=3, label=f"transistors, {CORNERS[corner]}")
    for axes, title in ((whole, "Average current against phase error"), (zoom, "Dead-zone region")):
        axes.axhline(0, color="0.7", linewidth=0.5)
        axes.axvline(0, color="0.7", linewidth=0.5)
        label(axes, "phase error, reference leading (ps)", "average current (uA)", title)
    whole.legend(fontsize=6)
    save(figure, out / "current_phase.png", note)


# ----------------------------------------------------------------------------
# Spur against residual
# ----------------------------------------------------------------------------
def plot_spur(run, out, note):
    figure, axes = plt.subplots(figsize=SIZE)
    folder = corner_folders(run / "pilotpump/spec/model").get("tt_3v3_27c")
    if folder is None:
        raise PlotError("the model bench has no run at tt_3v3_27c")
    residuals = [k / 1000 for k in range(-40, 41)]
    for millivolts in model_bench.VTUNES_MV:
        pump = offset_pump(folder, millivolts)
        axes.plot([100 * r for r in residuals],
                  [model.spur_dbc(pump.with_residual(r)) for r in residuals], label=f"VTUNE {millivolts / 1000:.1f} V")
    axes.axhline(-75, color="tab:red", linewidth=0.8, linestyle="--", label="limit")
    axes.axhline(-80, color="tab:orange", linewidth=0.8, linestyle=":", label="stretch")
    label(axes, "UP less DOWN current after trim (% of Icp)", "reference spur (dBc)",
          "Spur against residual, model at tt")
    axes.legend(fontsize=6)
    save(figure, out / "spur_residual.png", note)


# ----------------------------------------------------------------------------
# Net current over VTUNE after trim
# ----------------------------------------------------------------------------
def plot_range(run, out, note):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder in corner_folders(run / "pilotpump/spec/range").items():
        points = sorted((float(v), float(i)) for v, i in VTUNE.findall(text(folder / "command.log")))
        if not points:
            raise PlotError(f"{folder / 'command.log'} holds no VTUNE sweep")
        axes.plot([v for v, _ in points], [100 * i / model_bench.model.ICP_A / 1e6 for _, i in points],
                  "o-", markersize=3, color=COLOURS[corner], label=CORNERS[corner])
    for limit in (3, -3):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    label(axes, "VTUNE (V)", "net current (% of Icp)", "Net current over VTUNE after trim")
    axes.legend(fontsize=6)
    save(figure, out / "net_vtune.png", note)


# ----------------------------------------------------------------------------
# Trim of the mismatch samples
# ----------------------------------------------------------------------------
def plot_trim(run, out, note):
    figure, axes = plt.subplots(figsize=SIZE)
    bench = run / "pilotpump/spec/trim"
    for index, (corner, folders) in enumerate(sample_folders(bench).items()):
        pairs = []
        for folder in folders:
            path = folder / "command.log"
            printed = figures(path)
            if "pretrim_pct" not in printed or "residual_ua" not in printed:
                raise PlotError(f"{path} lacks pretrim_pct or residual_ua")
            pairs.append((printed["pretrim_pct"], 100 * printed["residual_ua"] / (model.ICP_A * 1e6)))
        offset = (index - 1) * 0.15
        axes.plot([1 + offset] * len(pairs), [p for p, _ in pairs], "o", markersize=3,
                  color=COLOURS[corner], label=f"{CORNERS[corner]} ({len(pairs)} samples)")
        axes.plot([2 + offset] * len(pairs), [r for _, r in pairs], "o", markersize=3, color=COLOURS[corner])
    for limit in (1, -1):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xticks([1, 2], ["code 16, before trim", "trimmed code"])
    axes.set_xlim(0.5, 2.5)
    label(axes, "", "net current at VTUNE 1.5 V (% of Icp)", "Mismatch samples before and after trim")
    axes.legend(fontsize=6)
    save(figure, out / "trim_samples.png", note)


# ----------------------------------------------------------------------------
# DAC transfer
# ----------------------------------------------------------------------------
def plot_dac(run, out, note):
    figure, (transfer, error) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    step_ua = 0.005 * 50
    for corner, folders in sample_folders(run / "trim_dac/spec/steps").items():
        for number, path in enumerate(folder / "run.log" for folder in folders):
            codes = [(int(c), float(i)) for c, i in CODE.findall(text(path))]
            if len(codes) != 32:
                raise PlotError(f"{path} gives {len(codes)} codes, not 32")
            centre = dict(codes)[16]
            name = f"{CORNERS[corner]} ({len(folders)} samples)" if number == 0 else None
            transfer.plot([c for c, _ in codes], [i for _, i in codes], color=COLOURS[corner],
                          linewidth=0.6, alpha=0.6, label=name)
            error.plot([c for c, _ in codes], [(i - centre) / step_ua - (c - 16) for c, i in codes],
                       color=COLOURS[corner], linewidth=0.6, alpha=0.6, label=name)
    for limit in (0.25, -0.25):
        error.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    label(transfer, "trim code", "DOWN reference current (uA)", "DAC transfer")
    label(error, "trim code", "error from code 16 (nominal steps)", "Error against the nominal step")
    transfer.legend(fontsize=6)
    save(figure, out / "dac_transfer.png", note)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("run", type=pathlib.Path, help="build/signoff folder of the run")
    parser.add_argument("note", help="the run's name, printed under each plot")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    for plot in (plot_curve, plot_spur, plot_range, plot_trim, plot_dac):
        plot(arguments.run, arguments.out, arguments.note)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, model_bench.WaveformError, model.ModelError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
