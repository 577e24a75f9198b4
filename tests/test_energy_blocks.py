# ----------------------------------------------------------------------------
# test_energy_blocks.py: supply split and energy by block on made-up inputs
# ----------------------------------------------------------------------------

import json
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

import energy_blocks
import macro_check
import pattern
from energy_blocks import EnergyError

VDD = 1.8
STEP = 0.02e-9
PULSE_START = 50
PULSE_STEPS = 100
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "energy_blocks"
PROJECT = CASES / "project"
SCRIPT = energy_blocks.ROOT / "scripts" / "energy_blocks.py"

CHIP = """
.subckt chip IN OUT VDD VSS
xa IN MID VDD VSS inv
xt IN OUT VDD VSS timer
xu IN OUT2 VDD VSS timer
c1 MID VSS 1f
cdec MID VDD 2f
.ends chip

.subckt timer A Y VDD VSS
xbias A B VDD VSS inv
xdriver B Y VDD VSS inv
xload Y VDD VSS trim_cap
xodd B Z VDD VSS inv
cfix Y VSS 1f
mdev Y A VDD VDD pfet w=1
.ends timer
"""
RULES = {"timer": (("bias", r"xbias"), ("driver", r"xdriver|xload"))}


def split_chip(text=CHIP, rules=RULES):
    files = {"chip.spice": energy_blocks.logical_lines(text)}
    changed, sources, split = energy_blocks.split_macro(files, "chip", "VDD", rules)
    after = dict(files)
    after.update(changed)
    return files, after, sources, split


def elements(files, name):
    return {item.name: item for item in energy_blocks.elements_of(files, name)}


# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------

def test_continuations_join_and_comments_stay_apart():
    lines = energy_blocks.logical_lines("x1 a b\n* note\n+ c sub\n.ends\n")
    assert lines == ["x1 a b c sub", "* note", ".ends"]


def test_continuation_with_nothing_before_fails():
    with pytest.raises(EnergyError):
        energy_blocks.logical_lines("+ a b\n")


def test_tokens_keep_quoted_parameters_and_drop_inline_comments():
    words = energy_blocks.tokens("m1 d g s b pfet ad = 'int((nf+1)/2) * W' nf=1 $ a comment")
    assert words == ["m1", "d", "g", "s", "b", "pfet", "ad='int((nf+1)/2) * W'", "nf=1"]
    assert energy_blocks.tokens(".include $ROOT/spice/ctrl.spice") == [".include", "$ROOT/spice/ctrl.spice"]


def test_instance_nodes_end_before_the_subcircuit():
    item = energy_blocks.element("xload Y VDD VSS trim_cap W=3")
    assert item.nodes == ["Y", "VDD", "VSS"] and item.cell == "trim_cap"
    item = energy_blocks.element("m1 d g VDD VDD pfet w=1")
    assert item.nodes == ["d", "g", "VDD", "VDD"] and item.cell is None


def test_unfinished_subcircuit_fails():
    with pytest.raises(EnergyError):
        energy_blocks.subcircuits(energy_blocks.logical_lines(".subckt a X VDD\nr1 X VDD 1k\n"))


def test_nested_subcircuit_fails():
    with pytest.raises(EnergyError):
        energy_blocks.subcircuits([".subckt a X", ".subckt b Y", ".ends", ".ends"])


# ----------------------------------------------------------------------------
# Supply split
# ----------------------------------------------------------------------------

def test_every_supply_element_ends_on_exactly_one_source():
    before, after, sources, split = split_chip()
    energy_blocks.check_split(before, after, "chip", "VDD", sources, split)
    nets = {source.net: source for source in sources}
    for item in elements(after, "chip").values():
        if item.name.startswith("vsup_"):
            continue
        assert "VDD" not in item.nodes
        blocks = {nets[node].block for node in item.nodes if node in nets}
        assert len(blocks) == (item.name != "c1"), item.name
    ports = set(split["timer"][1]) - {"A", "Y", "VSS"}
    for item in elements(after, "timer").values():
        on = [node for node in item.nodes if node in ports]
        assert len(set(on)) == (item.name != "cfix"), item.name
        assert "VDD" not in item.nodes


def test_groups_follow_the_rules_and_an_unknown_instance_gets_its_own():
    _, _, sources, split = split_chip()
    groups = split["timer"][2]
    assert groups == {"bias": ["xbias"], "driver": ["xdriver", "xload"], "xodd": ["xodd"], "mdev": ["mdev"]}
    names = [source.name for source in sources]
    assert names == ["vsup_xa",
                     "vsup_xt_bias", "vsup_xt_driver", "vsup_xt_xodd", "vsup_xt_mdev",
                     "vsup_xu_bias", "vsup_xu_driver", "vsup_xu_xodd", "vsup_xu_mdev",
                     "vsup_cdec"]
    assert {source.row for source in sources if source.block == "cdec"} == {"cdec"}


def test_supply_on_a_signal_pin_is_rerouted_too():
    _, after, _, _ = split_chip()
    load = elements(after, "timer")["xload"]
    assert load.nodes == ["Y", "VDD_driver", "VSS"]
    device = elements(after, "timer")["mdev"]
    assert device.nodes == ["Y", "A", "VDD_mdev", "VDD_mdev"]


def test_nothing_vanishes():
    before, after, sources, _ = split_chip()
    for name in ("chip", "timer"):
        old = set(elements(before, name))
        new = set(elements(after, name)) - {source.name for source in sources}
        assert old == new


def test_instances_connect_one_net_a_group_in_port_order():
    _, after, _, split = split_chip()
    ports = split["timer"][1]
    assert ports == ["A", "Y", "VDD_bias", "VDD_driver", "VDD_xodd", "VDD_mdev", "VSS"]
    item = elements(after, "chip")["xu"]
    assert item.nodes == ["IN", "OUT2", "vdd_xu_bias", "vdd_xu_driver", "vdd_xu_xodd", "vdd_xu_mdev", "VSS"]
    sources = [item for name, item in elements(after, "chip").items() if name.startswith("vsup_")]
    assert all(item.nodes[1] == "VDD" and item.words[3] == "0" for item in sources)


def broken(after, name, old, new):
    files = {path: [line.replace(old, new) if line.startswith(name + " ") else line for line in lines]
             for path, lines in after.items()}
    assert files != after
    return files


@pytest.mark.parametrize("name, old, new", [
    ("xa", "vdd_xa", "VDD"),                         # left on the supply
    ("xbias", "VDD_bias", "VDD"),                    # left on the removed port
    ("xload", "VDD_driver VSS", "VDD_driver VDD_bias"),  # on two groups
    ("xload", "VDD_driver", "YY"),                   # off its group, the group still fed
    ("c1", "MID VSS", "vdd_xa vdd_xt_bias"),         # on two blocks
    ("xodd", "xodd", "xother"),                      # renamed, so lost
])
def test_check_split_catches_a_wrong_rewrite(name, old, new):
    before, after, sources, split = split_chip()
    with pytest.raises(EnergyError):
        energy_blocks.check_split(before, broken(after, name, old, new), "chip", "VDD", sources, split)


def test_dropped_element_fails_the_check():
    before, after, sources, split = split_chip()
    files = {path: [line for line in lines if not line.startswith("xodd ")] for path, lines in after.items()}
    with pytest.raises(EnergyError):
        energy_blocks.check_split(before, files, "chip", "VDD", sources, split)


def test_missing_split_subcircuit_or_instance_fails():
    with pytest.raises(EnergyError):
        split_chip(rules={"counter": ()})
    text = CHIP.replace("xt IN OUT VDD VSS timer", "").replace("xu IN OUT2 VDD VSS timer", "")
    with pytest.raises(EnergyError):
        split_chip(text=text)


def test_taken_net_name_fails():
    with pytest.raises(EnergyError):
        split_chip(text=CHIP.replace("c1 MID VSS 1f", "c1 vdd_xa VSS 1f"))


def test_element_of_unknown_kind_on_the_supply_fails():
    with pytest.raises(EnergyError):
        split_chip(text=CHIP.replace("c1 MID VSS 1f", "q1 MID VDD VSS npn"))


# ----------------------------------------------------------------------------
# Scratch copies of a made-up project
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    out = tmp_path_factory.mktemp("energy_blocks")
    configuration, sources = energy_blocks.prepare(out, root=PROJECT)
    return out, configuration, sources


def test_made_up_project_blocks_and_rows(prepared):
    _, _, sources = prepared
    assert [source.name for source in sources] == [
        "vsup_xctrl_hold", "vsup_xctrl_pcb_buffer", "vsup_xctrl_input_latches", "vsup_xctrl_data_latches",
        "vsup_xctrl_phase_gates",
        "vsup_xdec_address", "vsup_xdec_predecode", "vsup_xdec_rows", "vsup_xdec_dummy_row",
        "vsup_xtimer_bias", "vsup_xtimer_stage", "vsup_xtimer_copy", "vsup_xtimer_se_driver",
        "vsup_xtimer_cut_driver", "vsup_xtimer_xnew", "vsup_xtimer_mhold",
        "vsup_xcol0_cells", "vsup_xcol0_precharge", "vsup_xcol0_write", "vsup_xcol0_sense",
        "vsup_xcol0_xkeeper",
        "vsup_xcol1", "vsup_xdout0", "vsup_xspare", "vsup_cdecap"]
    rows = {source.name: source.row for source in sources}
    assert rows["vsup_xdout0"] == "latches"
    assert rows["vsup_xctrl_data_latches"] == "ctrl" and rows["vsup_xdec_dummy_row"] == "decoder"
    assert rows["vsup_xcol1"] == "drawn"
    assert rows["vsup_xcol0_precharge"] == "precharge"
    assert rows["vsup_xcol0_xkeeper"] == "sram_column_sch_xkeeper"
    assert rows["vsup_xspare"] == "xspare" and rows["vsup_cdecap"] == "cdecap"
    members = {source.group: source.members for source in sources if source.block == "xtimer"}
    assert members["bias"] == ["xbias", "xstop1"]
    assert members["stage"] == ["xstage", "xinv0"]
    assert members["copy"] == ["xcopy", "xcload1"]
    members = {source.group: source.members for source in sources if source.block == "xdec"}
    assert members == {"address": ["xainv0"], "predecode": ["xnPB0"], "rows": ["xsel0", "xdrv0"],
                       "dummy_row": ["xdrvd", "xdummy0"]}


def test_made_up_deck_saves_every_source(prepared):
    out, _, sources = prepared
    text = (out / "energy_blocks.sp").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* energy_blocks:")
    wrdata = [line for line in lines if line.startswith("wrdata")]
    assert len(wrdata) == 1 and wrdata[0].split()[1] == "energy_blocks.dat"
    for source in sources:
        assert f"i(v.xdut.{source.name})" in wrdata[0].split()
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == [str(out / "spice" / "blocks.spice"), str(out / "spice" / "segmora.spice")]
    assert "xdut clk q0 vdd_m 0 segmora" in lines


def test_made_up_configuration_runs_the_scratch_deck(prepared):
    out, configuration, _ = prepared
    data = tomllib.loads(configuration.read_text())
    assert data["include"] == "signoff/segmora.toml"
    assert data["bench"][0]["name"] == "energy_blocks"
    assert data["bench"][0]["deck"] == str(out / "energy_blocks.sp")
    assert data["bench"][0]["post"].endswith(str(out / "sources.json"))


def test_project_without_the_reference_bench_or_a_netlist_fails(tmp_path):
    root = tmp_path / "project"
    subprocess.run(["cp", "-r", str(PROJECT), str(root)], check=True)
    (root / "spice" / "blocks.spice").unlink()
    with pytest.raises(EnergyError):
        energy_blocks.prepare(tmp_path / "out", root=root)
    (root / "signoff" / "segmora.toml").write_text("[[bench]]\nname = 'other'\n")
    with pytest.raises(EnergyError):
        energy_blocks.prepare(tmp_path / "out", root=root)


def test_the_project_netlists_split(tmp_path):
    configuration, sources = energy_blocks.prepare(tmp_path)
    blocks = {source.block for source in sources}
    assert {"xctrl", "xdec", "xtimer", "xcol15"} <= blocks
    assert {f"xdout{bit}" for bit in range(pattern.BITS)} <= blocks
    timer = {source.group for source in sources if source.block == "xtimer"}
    assert {"bias", "stage", "copy", "se_driver", "cut_driver"} <= timer
    control = {source.group for source in sources if source.block == "xctrl"}
    assert {"hold", "pcb_buffer", "input_latches", "data_latches", "phase_gates"} <= control
    decoder = {source.group for source in sources if source.block == "xdec"}
    assert decoder == {"address", "predecode", "rows", "dummy_row"}
    for source in sources:
        if source.cell == "sram_column_sch":
            assert source.group in ("precharge", "write", "sense", "cells"), source.name
    assert len([s for s in sources if s.cell == "sram_column_sch" and s.group == "sense"]) == pattern.BITS - 1


# ----------------------------------------------------------------------------
# Energy over the read cycles
# ----------------------------------------------------------------------------

def synthetic(vectors, amps, write_amps=5e-4, cycles=None):
    """An ideal macro under the march: Q takes each read's word 1.5 ns after
    the rise, and source k draws amps[k] for 2 ns in every read and
    write_amps in every write. vmacro carries the sum."""
    sequence = pattern.march()
    count = len(sequence) if cycles is None else cycles
    steps_per_cycle = round(pattern.CYCLE_NS * 1e-9 / STEP)
    length = round(pattern.rise_time(count) * 1e-9 / STEP) + 1
    time = np.arange(length) * STEP
    clock = np.zeros(length)
    outputs = np.zeros((pattern.BITS, length))
    currents = np.zeros((len(vectors), length))
    for cycle, access in enumerate(sequence[:count]):
        rise = round(pattern.rise_time(cycle) * 1e-9 / STEP)
        clock[rise:rise + steps_per_cycle // 2] = VDD
        start = rise + PULSE_START
        if access.write:
            currents[:, start:start + PULSE_STEPS] = -write_amps
            continue
        for k, value in enumerate(amps):
            currents[k, start:start + PULSE_STEPS] = -value
        for bit in range(pattern.BITS):
            outputs[bit, rise + 75:] = (access.data >> bit & 1) * VDD
    data = {"time": time, "v(clk)": clock, "i(vmacro)": currents.sum(axis=0)}
    for bit in range(pattern.BITS):
        data[f"v(q{bit})"] = outputs[bit]
    for vector, current in zip(vectors, currents):
        data[vector] = current
    return data


def pulse_pj(amps):
    return amps * VDD * PULSE_STEPS * STEP / 1e-12


def write_file(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]), fmt="%.9e")


def made_up_sources(amps):
    sources = [energy_blocks.Source(f"vsup_b{k}", f"vdd_b{k}", f"b{k}", "ctrl" if k == 0 else "dout_latch",
                                    "", [f"b{k}"]) for k in range(len(amps))]
    for source in sources:
        source.row = energy_blocks.row_of(source)
    vectors = [f"i(v.xdut.{source.name})" for source in sources]
    return sources, vectors, energy_blocks.row_labels(sources)


def test_read_cycles_are_the_reads_of_the_march():
    cycles, count = energy_blocks.read_cycles(["march"])
    sequence = pattern.march()
    assert count == len(sequence)
    assert [cycle for cycle, _ in cycles] == [k for k, access in enumerate(sequence) if not access.write]
    assert len(cycles) == 32


def test_read_cycles_follow_an_earlier_sequence():
    cycles, _ = energy_blocks.read_cycles(["address", "march"])
    offset = len(pattern.address_pass())
    assert cycles[0][0] == offset + 16


def test_read_cycles_need_one_march():
    with pytest.raises(EnergyError):
        energy_blocks.read_cycles(["address"])
    with pytest.raises(EnergyError):
        energy_blocks.read_cycles(["march", "march"])
    with pytest.raises(EnergyError):
        energy_blocks.read_cycles(["marsh"])


def test_pulse_gives_its_known_energy_and_writes_stay_out():
    data = synthetic(["i(v.xdut.vsup_a)"], [1e-4], write_amps=7e-4)
    cycles, _ = energy_blocks.read_cycles(["march"])
    value = energy_blocks.energy_per_read(data, "i(v.xdut.vsup_a)", cycles, VDD)
    # 100 uA for 2 ns at 1.8 V is 0.36 pJ
    assert pulse_pj(1e-4) == pytest.approx(0.36)
    assert value == pytest.approx(0.36, rel=1e-9)


def test_energy_per_read_equals_macro_checks_own():
    sequence = pattern.march()
    data = synthetic(["i(v.xdut.vsup_a)"], [1e-4])
    ramp = np.linspace(0, 3e-4, len(data["time"]))
    data["i(vmacro)"] = data["i(vmacro)"] - ramp * (data["time"] % 7e-9 > 3e-9)
    cycles, _ = energy_blocks.read_cycles(["march"])
    own = energy_blocks.energy_per_read(data, "i(vmacro)", cycles, VDD)
    expected = macro_check.score(data, sequence, VDD)["energy_pj"]
    assert own == pytest.approx(expected, rel=1e-12)
    assert own > pulse_pj(1e-4) * 2


def test_sources_sum_to_the_macro_and_rows_add_up():
    amps = [2e-4, 5e-5, 1e-5]
    sources, vectors, rows = made_up_sources(amps)
    result = energy_blocks.measure(synthetic(vectors, amps), sources, vectors, rows, ["march"], VDD)
    assert result["sources"]["vsup_b0"] == pytest.approx(pulse_pj(2e-4), rel=1e-9)
    assert result["rows"]["ctrl"] == pytest.approx(pulse_pj(2e-4), rel=1e-9)
    assert result["rows"]["latches"] == pytest.approx(pulse_pj(6e-5), rel=1e-9)
    assert result["sum_pj"] == pytest.approx(pulse_pj(2.6e-4), rel=1e-9)
    assert abs(result["difference_pct"]) < 1e-6
    assert result["correct_bits"] == 512


def test_rows_do_not_depend_on_the_order_of_the_sources():
    amps = [3e-4, 1e-5, 4e-5]
    sources, vectors, rows = made_up_sources(amps)
    data = synthetic(vectors, amps)
    forward = energy_blocks.measure(data, sources, vectors, rows, ["march"], VDD)
    backward = energy_blocks.measure(data, sources[::-1], vectors[::-1], rows, ["march"], VDD)
    assert forward["rows"] == pytest.approx(backward["rows"], rel=1e-12)
    assert forward["rows"]["latches"] == pytest.approx(pulse_pj(5e-5), rel=1e-9)


@pytest.mark.parametrize("scale, fails", [(1.015, False), (0.985, False), (1.025, True), (0.975, True)])
def test_difference_over_two_percent_fails_either_way(tmp_path, scale, fails):
    amps = [2e-4, 1e-4]
    sources, vectors, rows = made_up_sources(amps)
    data = synthetic(vectors, amps)
    data["i(vmacro)"] = data["i(vmacro)"] / scale
    write_file(tmp_path / "run.dat", data)
    manifest = tmp_path / "sources.json"
    write_manifest(manifest, sources, vectors, rows)
    if fails:
        with pytest.raises(EnergyError):
            energy_blocks.check(tmp_path / "run.dat", manifest, VDD, tmp_path / "table.md")
    else:
        result = energy_blocks.check(tmp_path / "run.dat", manifest, VDD, tmp_path / "table.md")
        assert result["difference_pct"] == pytest.approx((scale - 1) * 100, rel=1e-3)
    assert (tmp_path / "table.md").exists()


def write_manifest(path, sources, vectors, rows, sequences=("march",)):
    entries = [dict(energy_blocks.asdict(source), vector=vector) for source, vector in zip(sources, vectors)]
    path.write_text(json.dumps({"sequences": list(sequences), "sources": entries, "rows": rows}))


def test_check_prints_figures_and_a_table(tmp_path, capsys, prepared):
    out, _, sources = prepared
    _, vectors, rows, _ = energy_blocks.load_manifest(out / "sources.json")
    amps = [1e-5 * (k + 1) for k in range(len(sources))]
    write_file(tmp_path / "run.dat", synthetic([vector.lower() for vector in vectors], amps))
    result = energy_blocks.check(tmp_path / "run.dat", out / "sources.json", VDD, tmp_path / "table.md")
    printed = capsys.readouterr().out
    assert f"energy_xtimer_bias_pj = {pulse_pj(1e-4):.5f}" in printed
    assert f"row_timer_pj = {pulse_pj(sum(amps[9:16])):.4f}" in printed
    assert f"row_ctrl_pj = {pulse_pj(sum(amps[0:5])):.4f}" in printed
    difference = re.search(r"(?m)^difference_pct = (\S+)$", printed)
    assert difference and abs(float(difference.group(1))) < 1e-3
    table = (tmp_path / "table.md").read_text()
    assert "Timer by group." in table and "xnew" in table and "cdecap" in table
    assert "ctrl by group." in table and "Row decoder and dummy row by group." in table
    assert result["sum_pj"] == pytest.approx(pulse_pj(sum(amps)), rel=1e-9)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

@pytest.fixture
def one_source(tmp_path):
    amps = [2e-4]
    sources, vectors, rows = made_up_sources(amps)
    manifest = tmp_path / "sources.json"
    write_manifest(manifest, sources, vectors, rows)
    return tmp_path, sources, vectors, rows, manifest, synthetic(vectors, amps)


def test_missing_data_file_fails(one_source):
    folder, _, _, _, manifest, _ = one_source
    with pytest.raises(EnergyError):
        energy_blocks.check(folder / "none.dat", manifest, VDD, folder / "table.md")


def test_missing_source_column_fails(one_source):
    folder, _, vectors, _, manifest, data = one_source
    del data[vectors[0]]
    write_file(folder / "run.dat", data)
    with pytest.raises(EnergyError):
        energy_blocks.check(folder / "run.dat", manifest, VDD, folder / "table.md")


def test_source_missing_from_the_list_fails(one_source):
    folder, _, _, _, manifest, data = one_source
    data["i(v.xdut.vsup_extra)"] = np.zeros_like(data["time"])
    write_file(folder / "run.dat", data)
    with pytest.raises(EnergyError):
        energy_blocks.check(folder / "run.dat", manifest, VDD, folder / "table.md")


def test_garbled_number_fails(one_source):
    folder, _, _, _, manifest, data = one_source
    write_file(folder / "run.dat", data)
    lines = (folder / "run.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (folder / "run.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(EnergyError):
        energy_blocks.check(folder / "run.dat", manifest, VDD, folder / "table.md")


def test_data_that_stops_before_the_last_read_fails(one_source):
    folder, _, vectors, _, manifest, _ = one_source
    write_file(folder / "run.dat", synthetic(vectors, [2e-4], cycles=60))
    with pytest.raises(EnergyError):
        energy_blocks.check(folder / "run.dat", manifest, VDD, folder / "table.md")


def test_garbled_or_missing_source_list_fails(one_source):
    folder, _, _, _, _, data = one_source
    write_file(folder / "run.dat", data)
    for manifest in (CASES / "garbled_sources.json", folder / "none.json"):
        with pytest.raises(EnergyError):
            energy_blocks.check(folder / "run.dat", manifest, VDD, folder / "table.md")


def test_source_list_with_rows_that_do_not_match_fails(one_source):
    folder, sources, vectors, _, manifest, data = one_source
    write_manifest(manifest, sources, vectors, [["timer", "Timer"]])
    write_file(folder / "run.dat", data)
    with pytest.raises(EnergyError):
        energy_blocks.check(folder / "run.dat", manifest, VDD, folder / "table.md")


def test_command_line_fails_without_a_supply_or_on_bad_data(one_source):
    folder, _, _, _, manifest, data = one_source
    write_file(folder / "run.dat", data)
    command = [sys.executable, str(SCRIPT), "check", str(folder / "run.dat"), str(manifest)]
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)}
    assert subprocess.run(command, env=environment, capture_output=True).returncode == 1
    passed = subprocess.run(command + ["--vdd", str(VDD)], env=environment, capture_output=True, text=True)
    assert passed.returncode == 0 and "sum_pj = " in passed.stdout
    command[3] = str(folder / "none.dat")
    assert subprocess.run(command + ["--vdd", str(VDD)], env=environment, capture_output=True).returncode == 1
