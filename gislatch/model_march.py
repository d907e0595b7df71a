# -----------------------------------------------------------------------------
# model_march.py    March C- through the model, both modes
# -----------------------------------------------------------------------------
import sys

from gislatch import model_pattern
from gislatch.model import run_model
from gislatch.model_bench import access_parameters, environment
from gislatch.sweep import SweepError, run_dir


def report(mode_name, figures):
    for name, value in sorted(figures.items()):
        print(f"{mode_name}_{name} = {value:.6g}")


def main(argv):
    if argv:
        raise SweepError("usage: model_march, with no arguments")
    folder = run_dir()

    # fast mode at the corner's vdd
    # The slice and write margins are measured in low-power mode only, so the fast
    # run judges the model's own latch-enable margin alone.
    fast = access_parameters(1, float(environment("SIGNOFF_VDD")), folder / "fast_blocks")
    report("fast", run_model(fast, "march", folder / "fast_march"))

    # low-power mode at the corner's vlp, with the block margins
    for deck in (model_pattern.TRIP_DECK, model_pattern.SLICE_DECK):
        model_pattern.run_deck(deck, folder)
    low_power = access_parameters(0, float(environment("SIGNOFF_VLP")), folder / "lp_blocks")
    low_power.update(model_pattern.margins(folder))
    report("lp", run_model(low_power, "march", folder / "lp_march"))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SweepError as error:
        print(f"model_march: {error}", file=sys.stderr)
        sys.exit(1)
