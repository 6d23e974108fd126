import re
from pathlib import Path

import pytest

from aladroop import slice as bench
from aladroop.levels import InvalidLevel
from aladroop.quantizer import SAMPLE_DELAY, edge
from aladroop.search import BracketError
from aladroop.spice import SimulationError, run

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "slices"
VDD = 1.2
CENTER = 0.144


def fake_search(above, below, rounds=bench.ROUNDS, center=CENTER, half_width=bench.HALF_WIDTH, high=VDD, low=0.0):
    """The lines a run writes for a comparator that trips at above from above and at below from below."""
    brackets = bench.Brackets(center, half_width)
    lines = []
    for index, trial in enumerate(bench.plan(rounds)):
        lead, first, second = bench.cycles(index)
        level = brackets.level(trial)
        trip = above if trial.direction == "above" else below
        decision = int(level > trip)
        if index:
            lines.append(f"slice_level {lead} {brackets.lead(trial):.6f}")
        lines.append(f"slice_level {first} {level:.6f}")
        lines.append(f"slice_read {lead} {edge(lead) + SAMPLE_DELAY + 1e-12:.5e} {high if trial.direction == 'above' else low}")
        lines.append(f"slice_read {second} {edge(second) + SAMPLE_DELAY + 1e-12:.5e} {high if decision else low}")
        brackets.narrow(trial, level, decision)
    return "\n".join(lines) + "\n"


def judge(text, **options):
    return bench.judge(text, options.get("center", CENTER), bench.HALF_WIDTH, options.get("rounds", bench.ROUNDS),
                       VDD, "sample 7 at tt")


# known thresholds

def test_resolution_is_half_a_millivolt_or_better():
    assert bench.resolution() <= 0.5e-3
    assert bench.resolution() > 0.1e-3


@pytest.mark.parametrize("above, below", [(0.1503, 0.1481), (0.1217, 0.1262), (0.1791, 0.1790)])
def test_known_threshold_from_both_sides(above, below):
    found = judge(fake_search(above, below))
    assert found.above == pytest.approx(above, abs=bench.resolution())
    assert found.below == pytest.approx(below, abs=bench.resolution())
    assert found.threshold == pytest.approx((above + below) / 2, abs=bench.resolution())
    assert found.hysteresis == pytest.approx(above - below, abs=2 * bench.resolution())


def test_threshold_far_from_the_ideal_is_not_pulled_to_it():
    found = judge(fake_search(0.110, 0.110))
    assert found.threshold == pytest.approx(0.110, abs=bench.resolution())


# bracket ends

TOP = CENTER + bench.HALF_WIDTH
BOTTOM = CENTER - bench.HALF_WIDTH


@pytest.mark.parametrize("above, below, end", [
    (TOP + 0.006, TOP + 0.005, "top"), (TOP - 0.004, TOP + 0.0005, "top"),
    (BOTTOM - 0.004, BOTTOM - 0.003, "bottom"), (BOTTOM - 0.0005, BOTTOM + 0.006, "bottom")])
def test_threshold_outside_the_bracket_names_the_sample(above, below, end):
    with pytest.raises(BracketError, match=rf"sample 7 at tt: the {end} end .*outside"):
        judge(fake_search(above, below))


# damaged runs

def test_missing_read_fails():
    text = "\n".join(line for line in fake_search(0.15, 0.15).splitlines() if not line.startswith("slice_read 9 "))
    with pytest.raises(SimulationError, match="cycle 9"):
        judge(text)


def test_empty_record_fails():
    with pytest.raises(SimulationError, match="no decision"):
        judge("")


def test_garbled_line_fails():
    text = fake_search(0.15, 0.15).replace("slice_read 6 ", "slice_read 6 2.6e-08 1.2x\n#", 1)
    with pytest.raises(SimulationError):
        judge(text)


def test_level_that_the_bisection_did_not_choose_fails():
    text = re.sub(r"^slice_level 17 \S+$", "slice_level 17 0.150000", fake_search(0.15, 0.15), flags=re.M)
    with pytest.raises(SimulationError, match="cycle 17"):
        judge(text)


def test_output_between_the_rails_fails():
    text = re.sub(r"^(slice_read 12 \S+) \S+$", r"\1 0.6", fake_search(0.15, 0.15), flags=re.M)
    with pytest.raises(InvalidLevel):
        judge(text)


def test_read_taken_late_fails():
    late = f"{edge(12) + SAMPLE_DELAY + 0.2e-9:.5e}"
    text = re.sub(r"^slice_read 12 \S+", f"slice_read 12 {late}", fake_search(0.15, 0.15), flags=re.M)
    with pytest.raises(SimulationError, match="cycle 12 read"):
        judge(text)


def test_cycle_printed_twice_fails():
    text = fake_search(0.15, 0.15)
    with pytest.raises(SimulationError, match="twice"):
        judge(text + text.splitlines()[-1] + "\n")


# the search inside a real ngspice transient, on a comparator made of a bench-only expression

def ideal_deck(trip, control_lines):
    body = "\n".join(control_lines)
    return f"""slice search on an ideal comparator
vrailsrc railsrc 0 {0.95 + CENTER + bench.HALF_WIDTH + bench.MARGIN}
rsrc railsrc line 10
cline line 0 10p
* samples the line for 0.2 ns after each rising edge and holds it
vsample sample 0 pulse(0 1 {edge(0):.4e} 10p 10p 0.18n 2.5n)
ssample line held sample 0 sampler
.model sampler sw vt=0.5 ron=10 roff=1e12
chold held 0 1p
bq q 0 v = {VDD} * (v(held) > {0.95 + trip} ? 1 : 0)
.control
set num_threads=1
save q
{body}
wrdata {{NAME}}.dat q
.endc
.end
"""


@pytest.mark.parametrize("trip", [0.1373, 0.1618])
def test_search_inside_ngspice_finds_a_known_threshold(tmp_path, trip):
    lines, tstop = bench.control(CENTER, bench.HALF_WIDTH, bench.ROUNDS, VDD)
    text = ideal_deck(trip, lines).replace("{NAME}", "ideal")
    run(text, tmp_path, "ideal", tstop, ["q"])
    found = bench.judge((tmp_path / "ideal.search").read_text(), CENTER, bench.HALF_WIDTH, bench.ROUNDS, VDD, "ideal")
    assert found.above == pytest.approx(trip, abs=bench.resolution())
    assert found.below == pytest.approx(trip, abs=bench.resolution())


# gate loads of the other slices

def cases(*names):
    return [(CASES / name).read_text() for name in names]


def load_lines():
    return bench.gate_loads(cases("aladroop_slice_00.sp", "aladroop_slice_01.sp", "aladroop_slice_02.sp",
                                  "loads_core.sp"), "aladroop_slice_01")


def multiplier(line):
    return int(re.search(r"\bm=(\d+)", line).group(1))


def test_gate_loads_count_the_other_slices():
    lines = load_lines()
    rail = [line for line in lines if line.split()[2] == "rail" and "sg13_lv_nmos" in line]
    cset = [line for line in lines if line.split()[2] == "set"]
    cascodes = [line for line in lines if line.split()[2] == "vb"]
    assert [multiplier(line) for line in rail] == [5]
    assert [multiplier(line) for line in cset] == [2]
    assert [multiplier(line) for line in cascodes] == [4]
    assert "ng=2" in cascodes[0]


def test_gate_loads_tie_inner_nets_to_the_body():
    lines = load_lines()
    precharge = [line for line in lines if "sg13_lv_pmos" in line]
    footer = [line for line in lines if line.split()[2] == "ck" and "sg13_lv_nmos" in line]
    assert precharge[0].split()[1:5] == ["vdd", "ck", "vdd", "vdd"] and multiplier(precharge[0]) == 2
    assert footer[0].split()[1:5] == ["vss", "ck", "vss", "vss"] and multiplier(footer[0]) == 2


def test_gate_loads_keep_capacitors_between_lines():
    lines = load_lines()
    assert sum(1 for line in lines if line.startswith("cload") and line.split()[1:3] == ["rail", "vss"]) == 2


def test_neutralizers_of_the_other_slices_load_the_line_but_leave_the_clock():
    lines = load_lines()
    assert sum(1 for line in lines if "cap_cmim" in line and line.split()[1:3] == ["rail", "vss"]) == 2
    assert not any("cap_cmim" in line and "ck" in line.split()[1:3] for line in lines)


def test_gate_loads_refuse_a_channel_on_a_line():
    texts = cases("aladroop_slice_00.sp", "aladroop_slice_01.sp", "loads_core.sp")
    texts[0] = texts[0].replace("xmil0 bankl rail tail", "xmil0 rail set tail")
    with pytest.raises(ValueError, match="channel"):
        bench.gate_loads(texts, "aladroop_slice_01")


def test_gate_loads_copy_a_mos_capacitor_between_lines():
    texts = cases("aladroop_slice_00.sp", "aladroop_slice_01.sp", "aladroop_slice_02.sp", "loads_core.sp")
    texts = [text.replace("xcn rail ck cap_cmim w=3u l=3u", "xmn ck rail ck vss sg13_lv_nmos w=1.5u l=3.4u")
             for text in texts]
    lines = bench.gate_loads(texts, "aladroop_slice_01")
    moscap = [line for line in lines if line.split()[1:5] == ["vss", "rail", "vss", "vss"] and "l=3.4u" in line]
    assert len(moscap) == 1 and multiplier(moscap[0]) == 2


def test_gate_loads_refuse_an_unknown_subcircuit():
    texts = cases("aladroop_slice_00.sp", "aladroop_slice_01.sp")
    with pytest.raises(ValueError, match="tcore"):
        bench.gate_loads(texts, "aladroop_slice_01")


def test_gate_loads_need_the_measured_slice():
    with pytest.raises(ValueError, match="must all be given"):
        bench.gate_loads(cases("aladroop_slice_00.sp", "loads_core.sp"), "aladroop_slice_01")


# the other slices lumped

def lumped(exclude="aladroop_slice_01", texts=None):
    texts = texts or cases("aladroop_slice_00.sp", "aladroop_slice_01.sp", "aladroop_slice_02.sp", "loads_core.sp")
    return bench.lumped_slices(texts, exclude)


def test_lumped_slices_split_the_others_above_and_below():
    definitions, lines = lumped()
    rail = {line.split()[1]: multiplier(line) for line in lines if line.split()[2] == "rail" and "sg13_lv" in line}
    assert rail == {"above_bankl": 2, "below_bankl": 3}
    cores = [line.split() for line in lines if line.split()[-1].startswith("tcore")]
    assert [(words[1], words[-1]) for words in cores] == [("above_outl", "tcore_x1"), ("below_outl", "tcore_x1")]


def test_lumped_slices_sum_the_members_of_a_group():
    definitions, lines = lumped("aladroop_slice_02")
    rail = [line for line in lines if line.split()[1:3] == ["above_bankl", "rail"]]
    assert [multiplier(line) for line in rail] == [4]
    assert not any("below_" in line for line in lines)
    assert [line for line in lines if line.startswith("c") and line.split()[1] == "rail"] == ["cabove0 rail vss 2e-15"]
    assert ".subckt tcore_x2 outl outr bankl bankr tail vb ck vdd vss" in definitions


def test_lumped_neutralizers_keep_the_clock():
    definitions, lines = lumped()
    neutralizers = [line for line in lines if "cap_cmim" in line]
    assert [line.split()[1:3] for line in neutralizers] == [["rail", "ck"], ["rail", "ck"]]


def test_scaled_copy_multiplies_every_device_and_capacitor():
    definitions, lines = lumped("aladroop_slice_02")
    body = definitions[1:-1]
    assert definitions[-1] == ".ends tcore_x2"
    assert all(multiplier(line) == 2 for line in body if line.startswith("x"))
    assert "cwt tail vss 1.2e-14" in body


def test_lumped_slices_refuse_a_multiplier_in_the_cells():
    texts = cases("aladroop_slice_00.sp", "aladroop_slice_01.sp", "loads_core.sp")
    texts[2] = texts[2].replace("w=8u l=0.13u", "w=8u l=0.13u m=2")
    with pytest.raises(ValueError, match="multiplier"):
        lumped(texts=texts)


def test_lumped_slices_refuse_an_unknown_subcircuit():
    with pytest.raises(ValueError, match="tcore"):
        lumped(texts=cases("aladroop_slice_00.sp", "aladroop_slice_01.sp"))


def test_lumped_slices_need_the_measured_slice():
    with pytest.raises(ValueError, match="must all be given"):
        lumped(texts=cases("aladroop_slice_00.sp", "loads_core.sp"))


@pytest.mark.parametrize("value, farad", [("6f", 6e-15), ("1.5e-15", 1.5e-15), ("2p", 2e-12)])
def test_capacitance_reads_the_cells_values(value, farad):
    assert bench.capacitance(value) == pytest.approx(farad)


def test_capacitance_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        bench.capacitance("6fF")


def test_bench_lumps_every_element_of_the_generated_slices():
    text = bench.bench_subckt(0, others="lumped")
    rail = sum(multiplier(line) for line in text.splitlines()
               if line.startswith("xbelow") and line.split()[2] == "rail" and "sg13_lv_nmos" in line)
    assert rail == 14 * 14
    assert text.count(".subckt aladroop_core_x14 ") == 1
    assert not any(line.startswith("xabove") for line in text.splitlines())
    assert not re.search(r"aladroop_slice_(0[1-9]|1\d)\b", text)


def test_bench_refuses_an_unknown_kind_of_others():
    with pytest.raises(ValueError, match="others"):
        bench.bench_subckt(0, others="ghosts")


def test_bench_loads_match_the_generated_slices():
    text = bench.bench_subckt()
    rail_loads = sum(multiplier(line) for line in text.splitlines()
                     if line.startswith("xload") and line.split()[2] == "rail")
    gates = 0
    for n in range(15):
        if n == bench.COMPARATOR:
            continue
        body = (ROOT / "cells" / f"aladroop_slice_{n:02d}.sp").read_text()
        gates += len(re.findall(r"^x\w+ \w+ rail \w+ \w+ sg13_lv_nmos", body, flags=re.M))
    assert gates > 0 and rail_loads == gates
    assert text.count("aladroop_slice_01") == 1
    assert not re.search(r"aladroop_slice_(0[02-9]|1\d)\b", text)


# retry after a stopped time step

def fake_measure_run(logs, calls, search):
    def fake(text, folder, name, tstop, signals):
        calls.append(text)
        log = logs.pop(0)
        (Path(folder) / f"{name}.log").write_text(log)
        if log != "fine":
            raise SimulationError(f"{name}: ngspice reported errors")
        (Path(folder) / f"{name}.search").write_text(search)
    return fake


def measure_settings(tmp_path):
    return {"vdd": VDD, "header": "header.spice", "netlist": "cells.spice", "folder": tmp_path}


def test_stopped_time_step_is_run_again_at_the_shorter_step(monkeypatch, tmp_path):
    calls = []
    logs = ["doAnalyses: TRAN:  Timestep too small; time = 1.77e-07: trouble with node \"vrail\"", "fine"]
    monkeypatch.setattr(bench, "run", fake_measure_run(logs, calls, fake_search(0.150, 0.152)))
    monkeypatch.setattr(bench, "bench_subckt", lambda *args, **kwargs: "")
    found = bench.measure(measure_settings(tmp_path), "probe", center=CENTER)
    assert len(calls) == 2
    assert f"tran {bench.TSTEP} " in calls[0] and f"tran {bench.RETRY_TSTEP} " in calls[1]
    assert found.above == pytest.approx(0.150, abs=bench.resolution())


@pytest.mark.parametrize("first", ["Error: no such vector v(q)", "fine but short"])
def test_other_failures_are_not_run_again(monkeypatch, tmp_path, first):
    calls = []
    monkeypatch.setattr(bench, "run", fake_measure_run([first, "fine"], calls, fake_search(0.150, 0.152)))
    monkeypatch.setattr(bench, "bench_subckt", lambda *args, **kwargs: "")
    with pytest.raises(SimulationError):
        bench.measure(measure_settings(tmp_path), "probe", center=CENTER)
    assert len(calls) == 1


def test_second_stopped_run_fails(monkeypatch, tmp_path):
    calls = []
    logs = ["doAnalyses: TRAN:  Timestep too small"] * 2
    monkeypatch.setattr(bench, "run", fake_measure_run(logs, calls, fake_search(0.150, 0.152)))
    monkeypatch.setattr(bench, "bench_subckt", lambda *args, **kwargs: "")
    with pytest.raises(SimulationError):
        bench.measure(measure_settings(tmp_path), "probe", center=CENTER)
    assert len(calls) == 2


def test_settled_search_keeps_its_vectors_in_the_const_plot():
    from aladroop import slice as slice_bench
    lines, _ = slice_bench.control(0.144, 0.2, 2, 1.2)
    text = slice_bench.deck("header.sp", "cells.sp", 1.2, "fine", 0.36, lines, vb_step=0.005)
    control = text[text.index(".control"):]
    assert control.index("reset") < control.index("setplot const") < control.index("let top")
    assert "save q xdut.vb" in control and ".ic v(xdut.vb)={vbstart}" in text
