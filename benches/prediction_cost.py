#!/usr/bin/env python3
# ==============================================================================
# prediction_cost.py
# Time of the prediction and of its operating point
# ==============================================================================
# Outside CI, on one core (taskset -c N). The searches that the prediction
# replaces are timed with benches/trim.py --search-only --no-predict.
import argparse
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from haavo import measure, operating, predict  # noqa: E402
from haavo import design as design_file  # noqa: E402


def timed(step):
    started = time.perf_counter()
    result = step()
    return result, time.perf_counter() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the prediction of a corner and of one sample.")
    parser.add_argument("--netlist", required=True, help="netlist under test, as the sign-off's extracted one")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--dir", help="run folder")
    args = parser.parse_args(argv)
    folder = Path(args.dir or tempfile.mkdtemp(prefix="haavo-cost-"))
    design = design_file.sized()
    models = measure.Models(measure.kit_models(args.process, args.seed), measure.TRIM_TEMP, measure.TRIM_VDD)

    # prediction of the corner, then of the sample with its operating point
    corner, seconds = timed(lambda: predict.corner(design, args.process))
    print(f"corner {args.process}: latch code {corner.latch} in {seconds:.2f} s")
    sample, seconds = timed(lambda: predict.sample(design, args.process,
                                                   operating.run_op(models, args.netlist, folder / "sample", design)))
    print(f"sample {args.process} seed {args.seed}: latch code {sample.latch} in {seconds:.2f} s")

    # operating point alone, from the model's nodeset and by source stepping
    found = operating.instances(args.netlist)
    prints = "\n".join(operating.op_lines(found))
    guess = "\n".join([operating.GUESSED, *operating.nodesets(design, args.process, args.netlist)])
    for name, solver in (("from the model's nodeset", guess), ("by source stepping alone", measure.PLAIN)):
        text = measure.deck(models, args.netlist, operating.OP_CODE, measure.TRIM_TEMP, measure.TRIM_VDD, 2,
                            solver=solver, prints=prints)
        _, seconds = timed(lambda: measure.simulate(text, folder / name.split()[-1], "op", measure.TRIM_TEMP))
        print(f"operating point {name}: {seconds:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
