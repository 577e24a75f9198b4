#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py: read-failure model from block runs at one corner
# ----------------------------------------------------------------------------
"""Command bench: the error and noise model of the trimmed read.

Block runs at the corner's process:

- the read path (ctrl, row_decoder, se_timer and column 0, with the other
  fifteen columns as their cells, sense amplifiers and precharge on the
  shared lines) reads a 0 once at every code, at 1.62, 1.80 and 1.98 V at
  the corner's temperature and at the trim condition. Code 7 gives the
  bit-line slew S and onset t0, every code gives d(c), the time from the
  word line at half supply to SE at a quarter supply, where the tail
  starts to conduct;
- the drawn column's sense amplifier, offset by bisection for a fixed
  list of mismatch seeds, gives the offset sigma;
- a .noise run of the sense amplifier's input pair and tail, taken at the
  start of integration, gives the input-referred noise density, and its
  white part over an integration window of 100 ps gives the noise sigma.
  ngspice has no periodic noise analysis, so this is an estimate.

The split at SE is S (d(c) - t0), and P(c) = 1 - (1 - 2 Q(split / s))^16.
The model's split at its predicted code is compared with the split that
the same read-path run gives at that code at the corner's own supply.
"""

import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT / "scripts"))

import error_model  # noqa: E402
from command_bench import BenchError, environment, simulate  # noqa: E402

SUPPLIES = (1.62, 1.80, 1.98)
CODES = error_model.CODES
COLUMNS = error_model.COLUMNS

# Mismatch seeds of the offset draws, apart from signoff's own samples
OFFSET_DRAW_SEEDS = tuple(range(7001, 7017))

# CLK rises at 2 ns, after the start-up pulses of the uic run
CLK_RISE_NS = 2.0
STOP_NS = 4.4

# Integration window of the sense amplifier, for the noise bandwidth
INTEGRATION_PS = 100.0
NOISE_SPOT_HZ = 1e8


def read_wrdata(path, scale="time"):
    if not path.exists():
        raise BenchError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[0] != scale:
        raise BenchError(f"{path}: no '{scale}' header")
    names = [name.lower() for name in lines[0].split()]
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: not a number") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(names):
        raise BenchError(f"{path}: garbled table")
    return {name: table[:, k] for k, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Read path: decoder, timer and column
# ----------------------------------------------------------------------------

def read_path_deck(header, netlist, conditions):
    lines = ["* model: read path of one column at every code", "",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT}/spice/{name}.spice" for name in ("ctrl", "row_decoder", "se_timer",
                                                                "sram_column_sch")]
    lines += ["", ".option klu", "vmacro vdd_m 0 {vdd}", "vbench vdd_b 0 {vdd}", "",
              "* one CLK edge; a read of word 0",
              f"vclk clk_s 0 pwl(0 0 {CLK_RISE_NS}n 0 {CLK_RISE_NS + 0.1}n {{vdd}})",
              "xbclk clk_s 0 0 vdd_b vdd_b clk sky130_fd_sc_hd__buf_8"]
    static = {"ce": "{vdd}", "we": "0"}
    static.update({f"a{b}": "0" for b in range(4)})
    static.update({f"trim{b}": "0" for b in range(3)})
    for name, level in static.items():
        lines += [f"v{name} {name}_s 0 {level}", f"xb{name} {name}_s 0 0 vdd_b vdd_b {name} sky130_fd_sc_hd__buf_2"]
    lines.append("vdata data 0 0")

    words = " ".join(f"wl{w}" for w in range(16))
    data = " ".join(["data"] * 16)
    latched = " ".join(f"din{b}" for b in range(16))
    lines += ["", "* control, decoder and timer",
              f"xctrl clk ce we a0 a1 a2 a3 {data}",
              f"+ dwl rowen pcb wlen wen rden biasen wel al0 al1 al2 al3 {latched} vdd_m 0 ctrl",
              f"xdec al0 al1 al2 al3 wlen cut rowen {words} dwl dpb vdd_m 0 row_decoder",
              "xtimer dwl rden dpb biasen wel trim0 trim1 trim2 se cut rowen vdd_m 0 se_timer", "",
              "* column 0, its output latch and Q load",
              f"xcol bl blb {words} pcb wen din0 se saq saqb vdd_m 0 sram_column_sch",
              "xdout saq saqb q vdd_m 0 dout_latch",
              "xql q 0 0 vdd_b vdd_b qn sky130_fd_sc_hd__inv_2", "cql q 0 10f", "",
              "* the other fifteen columns on word line 0, SE and PCB"]
    for column in range(1, COLUMNS):
        lines += [f"xcell{column} vdd_m vdd_m wl0 vdd_m 0 bitcell",
                  f"xpre{column} vdd_m vdd_m pcb vdd_m precharge",
                  f"xsense{column} vdd_m vdd_m se saq{column} saqb{column} vdd_m 0 sense_amp"]
    lines += ["", "* wire loads as in the macro"]
    lines += [f"cwl{w} wl{w} 0 8f" for w in range(16)]
    lines += ["cse se 0 20f", "cpcb pcb 0 20f", "", "* word 0 holds 0 in column 0, every other cell 1"]
    lines.append(".ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}")
    lines += [f".ic v(xcol.xcell{w}.q)={{vdd}} v(xcol.xcell{w}.qb)=0" for w in range(1, 16)]
    lines += [f".ic v(xcell{c}.q)={{vdd}} v(xcell{c}.qb)=0" for c in range(1, COLUMNS)]

    saves = ["v(wl0)", "v(bl)", "v(blb)", "v(se)"]
    lines += ["", ".control", "save " + " ".join(saves), "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7"]
    for index, (vdd, temp) in enumerate(conditions):
        lines += [f"alterparam vdd = {vdd}", "reset", f"option temp={temp}", "let supply = @vmacro[dc]"]
        for code in range(CODES):
            levels = [(code >> bit & 1) for bit in range(3)]
            lines += [f"alter vtrim{bit} dc = $&supply" if level else f"alter vtrim{bit} dc = 0"
                      for bit, level in enumerate(levels)]
            lines += [f"tran 5p {STOP_NS}n {CLK_RISE_NS - 0.2}n 5p uic",
                      f"wrdata path_{index}_{code}.dat " + " ".join(saves), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_path_figures(data, vdd, code):
    """Word line, SE and split of one code's run; the word line may be absent at low codes."""
    time = data["time"]
    after = CLK_RISE_NS * 1e-9
    t_se = error_model.crossing(time, data["v(se)"], vdd / 4, after=after, name=f"SE at code {code}")
    split = data["v(blb)"] - data["v(bl)"]
    figures = {"t_se": t_se, "split_mv": 1000 * error_model.value_at(time, split, t_se, name="split")}
    if np.max(data["v(wl0)"]) > vdd / 2:
        figures["t_wl"] = error_model.crossing(time, data["v(wl0)"], vdd / 2, after=after,
                                               name=f"word line at code {code}")
    return figures, split


def read_path(workdir, header, netlist, conditions):
    simulate("read_path", read_path_deck(header, netlist, conditions), workdir)
    results = []
    for index, (vdd, temp) in enumerate(conditions):
        codes = []
        for code in range(CODES):
            data = read_wrdata(workdir / f"path_{index}_{code}.dat")
            figures, split = read_path_figures(data, vdd, code)
            codes.append(figures)
        if "t_wl" not in codes[-1]:
            raise BenchError(f"word line never reached half the supply at code 7, {vdd} V {temp} C")

        # The row rises the same way at every code, so code 7's edge serves all.
        t_wl = codes[-1]["t_wl"]
        slew, onset = error_model.slew_and_onset(data["time"], split, t_wl)
        delays = [(figures["t_se"] - t_wl) * 1e12 for figures in codes]
        spread = max(abs(figures["t_wl"] - t_wl) for figures in codes if "t_wl" in figures) * 1e12
        results.append({"vdd": vdd, "temp": temp, "slew": slew, "onset": onset, "delays": delays,
                        "splits": [figures["split_mv"] for figures in codes], "wl_spread_ps": spread})
    return results


# ----------------------------------------------------------------------------
# Sense amplifier: offset draws and noise
# ----------------------------------------------------------------------------

def draw_header(source, seed, target):
    """The corner's header with mismatch on and the draw's own seed.

    The switch must be set before the model files read it, so the line is
    replaced in place rather than overridden further down.
    """
    text = pathlib.Path(source).read_text()
    text, switches = re.subn(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
    text, seeds = re.subn(r"(?m)^(\.option\s+.*?)seed\s*=\s*\d+", rf"\g<1>seed={seed}", text)
    if switches != 1 or seeds != 1:
        raise BenchError(f"{source}: expected one MC_MM_SWITCH line and one seed option")
    pathlib.Path(target).write_text(text)
    return target


def offset_draw_deck(header, netlist):
    body = (ROOT / "benches" / "sense_offset.sp").read_text()
    body, count = re.subn(r"(?m)^\.include\s+\$ROOT/spice/sram_column\.spice\s*$", "", body)
    if count != 1:
        raise BenchError("sense_offset.sp: expected one include of sram_column")
    _, _, rest = body.partition("\n")
    return "\n".join(["* model: sense offset draw", f".include {header}", f".include {netlist}", rest])


def offset_draws(workdir, header, netlist):
    draws = []
    for seed in OFFSET_DRAW_SEEDS:
        seeded = draw_header(header, seed, workdir / f"header_{seed}.spice")
        output = simulate(f"offset_{seed}", offset_draw_deck(seeded, netlist), workdir)
        found = re.findall(r"(?m)^offset_mv\s*=\s*(\S+)\s*$", output)
        if len(found) != 1:
            raise BenchError(f"offset draw {seed}: {len(found)} offset lines")
        try:
            draws.append(float(found[0]))
        except ValueError:
            raise BenchError(f"offset draw {seed}: '{found[0]}' is not a number") from None
    return draws


def input_devices(netlist):
    """Width and length of the sense amplifier's tail and input units, from the netlist."""
    text = pathlib.Path(netlist).read_text()
    body = re.search(r"(?ms)^\.subckt\s+sense_amp\b.*?^\.ends", text)
    if not body:
        raise BenchError(f"{netlist}: no sense_amp")
    sizes = {}
    for name in ("XMTAIL", "XMINL0"):
        line = re.search(rf"(?m)^{name}\s.*?\bl=(\S+)\s+w=(\S+)", body.group(0))
        if not line:
            raise BenchError(f"{netlist}: no {name} with l and w in sense_amp")
        sizes[name] = (float(line.group(2)), float(line.group(1)))
    units = len(re.findall(r"(?m)^XMINL\d+\s", body.group(0)))
    if units != len(re.findall(r"(?m)^XMINR\d+\s", body.group(0))) or units == 0:
        raise BenchError(f"{netlist}: input units of the two sides differ")
    return sizes["XMTAIL"], sizes["XMINL0"], units


def noise_deck(header, netlist, vdd):
    (tail_w, tail_l), (unit_w, unit_l), units = input_devices(netlist)
    lines = ["* model: input-referred noise of the sense amplifier's input pair (estimate)",
             f".include {header}", "",
             "* No KLU: it breaks .noise.",
             "* The latch has no static operating point while it integrates, so the",
             "* pair and tail are taken at the start of integration: SE high, inputs",
             "* at the precharged bit lines, drains still at VDD through inductors.",
             "vdd vdd 0 {vdd}", "vse se 0 {vdd}",
             "vdiff inl inr dc 0 ac 1", "vcommon inr 0 {vdd}",
             "lloadl vdd xl 1", "lloadr vdd xr 1",
             f"xtail tail se 0 0 sky130_fd_pr__nfet_01v8 l={tail_l} w={tail_w} nf=1"]
    for unit in range(units):
        lines += [f"xinl{unit} xl inl tail 0 sky130_fd_pr__nfet_01v8 l={unit_l} w={unit_w} nf=1",
                  f"xinr{unit} xr inr tail 0 sky130_fd_pr__nfet_01v8 l={unit_l} w={unit_w} nf=1"]
    lines += [".control", "noise v(xl, xr) vdiff dec 20 1e6 1e10", "setplot noise1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "wrdata noise.dat inoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def input_noise(workdir, header, netlist, vdd):
    simulate("noise", noise_deck(header, netlist, vdd), workdir)
    data = read_wrdata(workdir / "noise.dat", scale="frequency")
    frequency = data["frequency"]
    if "inoise_spectrum" not in data or not frequency[0] <= NOISE_SPOT_HZ <= frequency[-1]:
        raise BenchError("noise: no input-referred spectrum at the spot frequency")
    density = float(np.interp(NOISE_SPOT_HZ, frequency, data["inoise_spectrum"]))
    if not density > 0:
        raise BenchError(f"noise: density {density} is not positive")

    # White density over the bandwidth of an integrating window
    bandwidth = 1 / (2 * INTEGRATION_PS * 1e-12)
    return density, density * np.sqrt(bandwidth) * 1000


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def table_lines(corner, temp, results, sigma):
    """P(c) at the three supplies and the corner's temperature."""
    lines = ["| Corner | Supply (V) | Code | Split (mV) | P(fail) |", "|---|---|---|---|---|"]
    for result in results:
        if result["vdd"] not in SUPPLIES or result["temp"] != temp:
            continue
        splits = error_model.split_mv(result["slew"], result["onset"], result["delays"])
        failures = error_model.die_failure(splits, sigma)
        for code in range(CODES):
            lines.append(f"| {corner} | {result['vdd']:.2f} | {code} | {splits[code]:.1f} | {failures[code]:.3e} |")
    return lines


def main():
    workdir = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    trim_vdd = float(environment("SIGNOFF_TRIM_VDD"))
    trim_temp = float(environment("SIGNOFF_TRIM_TEMP"))

    conditions = [(supply, temp) for supply in SUPPLIES]
    if (trim_vdd, trim_temp) not in conditions:
        conditions.append((trim_vdd, trim_temp))
    if (vdd, temp) not in conditions:
        conditions.append((vdd, temp))
    results = read_path(workdir, header, netlist, conditions)

    draws = offset_draws(workdir, header, netlist)
    sigma_offset = error_model.offset_sigma(draws)
    density, sigma_noise = input_noise(workdir, header, netlist, vdd)
    sigma = error_model.combined_sigma(sigma_offset, sigma_noise)
    print(f"offset_draws = {len(draws)}")
    print(f"offset_mean_mv = {np.mean(draws):.3f}")
    print(f"offset_sigma_mv = {sigma_offset:.3f}")
    print(f"noise_density_nv = {density * 1e9:.3f}")
    print(f"noise_estimate_mv = {sigma_noise:.3f}")
    print(f"sigma_mv = {sigma:.3f}")

    by_condition = {(result["vdd"], result["temp"]): result for result in results}
    for result in results:
        tag = f"{result['vdd']:.2f}".replace(".", "v") + f"_{result['temp']:g}c".replace("-", "m")
        splits = error_model.split_mv(result["slew"], result["onset"], result["delays"])
        failures = error_model.die_failure(splits, sigma)
        print(f"slew_{tag}_mv_per_ps = {result['slew']:.4f}")
        print(f"onset_{tag}_ps = {result['onset']:.2f}")
        print(f"word_line_spread_{tag}_ps = {result['wl_spread_ps']:.2f}")
        for code in range(CODES):
            print(f"delay_{tag}_code{code}_ps = {result['delays'][code]:.2f}")
            print(f"p_fail_{tag}_code{code} = {failures[code]:.4e}")

    trim = by_condition[(trim_vdd, trim_temp)]
    trim_failures = error_model.die_failure(
        error_model.split_mv(trim["slew"], trim["onset"], trim["delays"]), sigma)
    first = error_model.first_passing_code(trim_failures)
    predicted = error_model.predicted_code(first)
    print(f"first_code = {first}")
    print(f"predicted_code = {predicted}")
    print(f"model_rejected = {int(first >= CODES - 1)}")

    # Same code at the corner's own supply, model against transistors
    own = by_condition[(vdd, temp)]
    model_split = float(error_model.split_mv(own["slew"], own["onset"], [own["delays"][predicted]])[0])
    transistor_split = own["splits"][predicted]
    print(f"model_split_mv = {model_split:.2f}")
    print(f"transistor_split_mv = {transistor_split:.2f}")
    print(f"split_error_pct = {error_model.error_pct(model_split, transistor_split):.2f}")

    (workdir / "model_table.md").write_text("\n".join(table_lines(corner, temp, results, sigma)) + "\n")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, error_model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
