"""Command bench agree: the model's operate point against the whole chain's at the same corner."""
import os
import sys
from pathlib import Path

from model import bench, equations
from model.measure import MeasureError

sys.path.insert(0, str(bench.ROOT / "bench" / "post"))
from chain import BRACKET_MT, out_edges, read_table, value_at, window_start  # noqa: E402

CHAIN = bench.ROOT / "model" / "agree.spice"
SPAN_MT = 0.4  # the ramp runs from the model's operate point less this to it plus this
MARGIN_MT = 0.05  # the window around the ramp, as chain.py's RAMP_SPAN_MT around bench trip's
NO_AGREEMENT_MT = 1000.0


def operate_point(cols, lo, hi):
    """First rising edge of out in the ramp through [lo, hi], by bench trip's rules (chain.py):
    an edge within BRACKET_MT of the ramp's first field is not bracketed by it and counts as
    none. None when out does not rise inside the ramp."""
    t, bmt = cols["time"], cols["v(bmt)"]
    start = window_start(bmt, lo, hi)
    if start is None:
        raise MeasureError(f"the field never ramps through {lo:.3f}..{hi:.3f} mT")
    for when, sense in out_edges(cols):
        field = value_at(t, bmt, when)
        if sense > 0 and lo <= field <= hi and field - start > BRACKET_MT:
            return field
    return None


def main():
    try:
        env = bench.environment()
        params, _ = bench.parameters(env)
        model_bop = equations.predict(params)["bop_mt"]
        bench.simulate(env, "agree", CHAIN, params={"bmodel": model_bop}, plate=False)
        table = os.path.join(env["SIGNOFF_DIR"], "agree.dat")
        cols = read_table(table, ["time", "v(bmt)", "v(out)", "v(vdd)"])
        chain_bop = operate_point(cols, model_bop - SPAN_MT - MARGIN_MT,
                                  model_bop + SPAN_MT + MARGIN_MT)
    except (MeasureError, bench.SimulationError) as err:
        print(f"agree: {err}", file=sys.stderr)
        return 1
    seed = env["SIGNOFF_SEED"] or "nominal"
    print(f"agree: model from block runs, transistors from the whole chain, "
          f"{env['SIGNOFF_CORNER']}, sample {seed}")
    print(f"bop_model_mt = {model_bop:.6g}")
    if chain_bop is None:
        print(f"agree: error, out did not rise inside the ramp {model_bop - SPAN_MT:.3f} to "
              f"{model_bop + SPAN_MT:.3f} mT")
        print(f"bop_err_mt = {NO_AGREEMENT_MT:g}")
        return 0
    print(f"bop_chain_mt = {chain_bop:.6g}")
    print(f"bop_err_mt = {model_bop - chain_bop:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
