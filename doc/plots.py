import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# The script lives in doc/, so the project root goes on the path for the lpf package.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lpf import measure, post, raw  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
TARGET_HZ = 10e3
LIMITS_HZ = (9.4e3, 10.6e3)
MONTE_CARLO_SAMPLES = 48
MODEL_HEADER = ["code", "gm_unit_us", "f3db_hz"]
CODES = 32
SIZE_IN = (6.4, 4.2)
DPI = 100


class PlotInputError(ValueError):
    """An input cannot give its curve."""


# INPUTS
def find_one(folder_or_file, name):
    """The file itself, or the single file of that name anywhere below a folder."""
    path = Path(folder_or_file)
    if path.is_file():
        return path
    if not path.is_dir():
        raise PlotInputError(f"{path}: no such file or folder")
    found = sorted(path.rglob(name))
    if len(found) != 1:
        raise PlotInputError(f"{path}: {len(found)} files named {name}, expected exactly one")
    return found[0]


def read_response(run_folder, corner):
    """Frequency, differential gain and trim code of one corner_match run."""
    raw_path = find_one(run_folder, "corner_ac.raw")
    deck = raw_path.parent / "run.sp"
    try:
        text = deck.read_text(errors="replace")
    except OSError as error:
        raise PlotInputError(f"{deck}: {error.strerror}") from None

    # signoff names each run's folder after its corner and appends the --at values to the deck,
    # so the last definition of the code is the one that ngspice used.
    if raw_path.parent.name.split("_")[0] != corner:
        raise PlotInputError(f"{raw_path}: the run folder is not one of corner {corner}")
    codes = re.findall(r"^\.param\s+code\s*=\s*([0-9.]+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if not codes:
        raise PlotInputError(f"{deck}: no line sets the code")

    frequency, gain = post.differential_ac(raw.read_one(raw_path, "AC"), "v(outp)", "v(outn)")
    return frequency, gain, int(float(codes[-1]))


def read_model_table(path):
    """Codes 0 to 31 with the unit gm and the corner, from a model bench's model_table.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotInputError(f"{path}: {error.strerror}") from None
    if not rows or [cell.strip() for cell in rows[0]] != MODEL_HEADER:
        raise PlotInputError(f"{path}: the header is not {','.join(MODEL_HEADER)}")

    body = [row for row in rows[1:] if any(cell.strip() for cell in row)]
    if len(body) != CODES:
        raise PlotInputError(f"{path}: {len(body)} rows, expected {CODES}")
    table = np.empty((CODES, 3))
    for index, row in enumerate(body):
        if len(row) != 3:
            raise PlotInputError(f"{path}: row {index + 2} has {len(row)} fields")
        try:
            table[index] = [float(cell) for cell in row]
        except ValueError:
            raise PlotInputError(f"{path}: row {index + 2} is not numeric: {','.join(row)}") from None

    codes = table[:, 0]
    if not np.array_equal(codes, np.arange(CODES)):
        raise PlotInputError(f"{path}: the codes are not 0 to {CODES - 1} in order")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] <= 0):
        raise PlotInputError(f"{path}: a gm or corner is not a positive number")
    return codes.astype(int), table[:, 1], table[:, 2]


def read_monte_carlo(path):
    """(corner, corner in Hz) of every sample in the Monte Carlo record's sample table."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotInputError(f"{path}: {error.strerror}") from None

    samples, columns, failed = [], None, 0
    for line in lines:
        if not line.startswith("|"):
            columns = None
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if columns is None:
            columns = cells
            continue
        if set("".join(cells)) <= set("-: ") or "Sample" not in columns or "Corner (Hz)" not in columns:
            continue
        corner = cells[columns.index("Corner")]
        if cells[-1].startswith("failed:") and corner in CORNERS:
            failed += 1
            continue
        try:
            frequency = float(cells[columns.index("Corner (Hz)")])
        except (ValueError, IndexError):
            raise PlotInputError(f"{path}: garbled sample line {line!r}") from None
        if corner not in CORNERS or not math.isfinite(frequency):
            raise PlotInputError(f"{path}: garbled sample line {line!r}")
        samples.append((corner, frequency))

    if len(samples) + failed != MONTE_CARLO_SAMPLES:
        raise PlotInputError(f"{path}: {len(samples) + failed} samples in the table, expected {MONTE_CARLO_SAMPLES}")
    return samples, failed


# PLOTS
def _figure():
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, axes


def _save(figure, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"wrote {out}")


def plot_response(responses, out):
    """responses: corner -> (frequency, complex gain, code)."""
    figure, axes = _figure()
    for corner, (frequency, gain, code) in responses.items():
        f3db = measure.corner_from_ac(frequency, gain).f3db_hz
        print(f"{corner}: code {code}, -3 dB corner {f3db:.1f} Hz")
        shown = (frequency >= 100) & (frequency <= 1e6)
        axes.semilogx(frequency[shown], 20 * np.log10(np.abs(gain[shown])), color=COLOURS[corner],
                      label=f"{corner}, code {code}: {f3db:.0f} Hz")
    axes.axhline(-3, color="black", linestyle="--", linewidth=0.8, label="-3 dB")
    axes.set_xlim(100, 1e6)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title("Calibrated response, extracted core, schematic blocks", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    _save(figure, out)


def plot_corner_code(tables, out):
    """tables: corner -> (codes, unit gm, corner in Hz)."""
    figure, axes = _figure()
    axes.axhspan(LIMITS_HZ[0] / 1e3, LIMITS_HZ[1] / 1e3, color="0.85", label="9.4 to 10.6 kHz")
    axes.axhline(TARGET_HZ / 1e3, color="black", linestyle="--", linewidth=0.8, label="10 kHz")
    for corner, (codes, _, f3db) in tables.items():
        axes.plot(codes, f3db / 1e3, marker="o", markersize=3, color=COLOURS[corner], label=corner)
    axes.set_xlim(0, CODES - 1)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("-3 dB corner (kHz)")
    axes.set_title("Corner against trim code, model", fontsize=10)
    axes.legend(fontsize=8)
    _save(figure, out)


def plot_monte_carlo(samples, failed, out):
    """samples: (corner, corner in Hz) pairs; failed: samples of the record without a figure."""
    figure, axes = _figure()
    bins = np.arange(9300, 10701, 50)
    stacked = [[frequency for name, frequency in samples if name == corner] for corner in CORNERS]
    axes.hist(stacked, bins=bins, stacked=True, color=[COLOURS[corner] for corner in CORNERS],
              label=[f"{corner} ({len(values)})" for corner, values in zip(CORNERS, stacked)])
    for limit in LIMITS_HZ:
        axes.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlim(bins[0], bins[-1])
    axes.set_xlabel("Calibrated -3 dB corner (Hz), limits 9400 and 10600 Hz")
    axes.set_ylabel("Samples")
    missing = f" ({failed} without a figure)" if failed else ""
    axes.set_title(f"Calibrated corner, {len(samples)} mismatch samples{missing}, extracted core", fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    _save(figure, out)


# COMMAND LINE
def _corner_arguments(parser, what):
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", required=True, metavar="PATH", help=f"{what} at {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the datasheet, written as PNG into doc/plots.")
    commands = parser.add_subparsers(dest="command", required=True)

    response = commands.add_parser("response", help="calibrated frequency response from corner_match runs")
    _corner_arguments(response, "run folder of corner_match")
    response.add_argument("--out", default=ROOT / "doc/plots/response.png")

    corner_code = commands.add_parser("corner_code", help="corner against trim code from the model")
    _corner_arguments(corner_code, "model_table.csv, or the run folder that holds it,")
    corner_code.add_argument("--out", default=ROOT / "doc/plots/corner_code.png")

    monte_carlo = commands.add_parser("monte_carlo", help="histogram of the Monte Carlo record")
    monte_carlo.add_argument("record", help="doc/records/monte_carlo.md")
    monte_carlo.add_argument("--out", default=ROOT / "doc/plots/monte_carlo.png")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "response":
            plot_response({corner: read_response(getattr(arguments, corner), corner) for corner in CORNERS},
                          arguments.out)
        elif arguments.command == "corner_code":
            tables = {corner: read_model_table(find_one(getattr(arguments, corner), "model_table.csv"))
                      for corner in CORNERS}
            plot_corner_code(tables, arguments.out)
        else:
            plot_monte_carlo(*read_monte_carlo(arguments.record), arguments.out)
    except (PlotInputError, raw.RawError, measure.MeasureError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
