"""Threshold of comparator 1 alone, with its clock buffer and its input and reference networks."""

import sys

from .levels import InvalidLevel, bit
from .quantizer import SAMPLE_DELAY, SPAN, VSET, clock, corner, edge, sources
from .search import BracketError, bisect_one
from .spice import SimulationError, run

LEAD = 2
HALF_WIDTH = 0.300
ROUNDS = 9


def deck(level, vdd, header, netlist):
    tstop = edge(LEAD) + SAMPLE_DELAY + 20e-12
    return tstop, f"""aladroop offset of comparator 1
.include {header}
.include {netlist}
.option num_threads=1

{sources(vdd, VSET + level)}
{clock(vdd)}

* input networks as in the top level
xrrail vrail rail 0 rppd w=2u l=1.28u
xrset vset set 0 rppd w=2u l=1.28u
xrsetref vset setref 0 rppd w=4u l=1.43u
xcsetref setref 0 cap_cmim w=85.6u l=85.6u
xrefsel vrefp_f vrefn_f vrefp_c vrefn_c 0 refp refn vdd 0 aladroop_refsel
xclkbuf clk rst enb vdd 0 aladroop_clkbuf

xdut rail set setref refp refn rst enb q vdd 0 aladroop_slice_01

* the other 14 slices, as gate loads
cother_rail rail 0 1.2p
cother_set set 0 1.2p
cother_setref setref 0 1.7p
cother_refp refp 0 0.3p
cother_refn refn 0 0.3p
cother_rst rst 0 360f
cother_enb enb 0 280f
cload q 0 5f

.control
set num_threads=1
save q
tran 10p {tstop:.5e}
wrdata {{NAME}}.dat q
.endc
.end
"""


def main():
    settings = corner()
    vdd = settings["vdd"]
    ideal = 12 / 14 * SPAN["fine"]
    runs = []

    def decide(level):
        name = f"offset_{len(runs)}"
        runs.append(name)
        tstop, text = deck(level, vdd, settings["header"], settings["netlist"])
        result = run(text.replace("{NAME}", name), settings["folder"], name, tstop, ["q"])
        return bit(result.value("q", edge(LEAD) + SAMPLE_DELAY), vdd)

    threshold = bisect_one(decide, ideal - HALF_WIDTH, ideal + HALF_WIDTH, ROUNDS)
    print(f"ideal {1e3 * ideal:.2f} mV, resolution {1e3 * HALF_WIDTH / 2 ** ROUNDS:.2f} mV", file=sys.stderr)
    print(f"threshold_mv = {1e3 * threshold:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BracketError, InvalidLevel) as error:
        sys.exit(f"offset: {error}")
