# ------------------------------------------------------------------------------
# channel_law.py     gain law against the channel bench's gains
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kulver_gain import law                                     # noqa: E402
from kulver_gain.cells import GAIN_RESISTORS, GAIN_SWITCHES     # noqa: E402

# source resistance of VREF in channel.sp
VREF_OHM = 1.0

REPLICAS = ("ron_unit_ohm", "ru_unit_ohm")


def law_and_run(run_dir, netlist):
    """Law of the extracted network and the simulated gains of one run."""
    gains, replicas = law.read_run(Path(run_dir) / "run.log", REPLICAS)
    unit = law.unit_resistance(GAIN_RESISTORS.width, GAIN_RESISTORS.length)
    network = law.network(law.read([netlist]), replicas["ron_unit_ohm"],
                          scale=replicas["ru_unit_ohm"] / unit,
                          unit_width_um=GAIN_SWITCHES.unit_width, source_ohm=VREF_OHM)
    return network, gains


def main(environ=os.environ):
    try:
        run_dir = environ.get("SIGNOFF_DIR")
        netlist = environ.get("SIGNOFF_NETLIST")
        if not run_dir:
            raise law.LawError("SIGNOFF_DIR is not set")
        if not netlist:
            raise law.LawError("SIGNOFF_NETLIST is not set")
        network, gains = law_and_run(run_dir, netlist)
        deviation, code = law.law_deviation(network.gains(), gains)
    except law.LawError as error:
        print(f"channel_law: error: {error}", file=sys.stderr)
        return 1

    print(f"law_dev_pct = {deviation:.6g}")
    print(f"law_dev_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
