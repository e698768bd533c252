import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lawseg.ngspice import FAILURE  # noqa: E402
from lawseg.trim_bench import build_deck  # noqa: E402

COSIM = ROOT / "build/logic/lawseg_walk.vvp"
BOUNDARIES_C = (-25, 0, 25, 55, 85, 110)
HOME_R0, NEXT_R0 = 128, 127
HOME_TEMP_CODE, NEXT_TEMP_CODE = 27 + 64, 58 + 64
T_SETTLE = 2e-6

# SCHEDULE
# The controller's clock starts at 40 us, once the supply ramp and the start-up have settled at
# every corner (the start-up benches settle within 41 us), so no controller event falls where the
# solver is still rejecting steps. The table is valid about 18 clocks after reset. The walk from
# the default pair to the home pair takes up to six steps of eight clocks at slow_cold (tap 1024
# to 972), the last at 99.5 us, so the interval change waits until 108 us. The two intervals
# differ by one R0 code, the carry from 128 to 127 that flips every R0 bit, since each code event
# costs about 1,000 to 2,000 time points. Each way the walk is one step within nine clocks, which
# leaves at least 11 us of settling before the next change and before the end.
T_CLOCK, T_RESET = 40e-6, 42e-6
T_UP, T_DOWN, T_END = 108e-6, 128e-6, 148e-6

# A failed measurement prints an error or "failed!" and keeps no value, and a vector that an
# expression needs may be missing after it.
DECK_FAILURE = re.compile(FAILURE.pattern + r"|failed!|is not available|out of interval", re.IGNORECASE | re.MULTILINE)

# d_cosim cannot step back in time. When the analog solver rejects a time step that holds a
# controller event, the Icarus shim prints this line and waits until analog time catches up.
# An output lost that way would show in the presented pairs, which the bench checks at every
# phase of the walk, so these lines are counted and printed rather than failing the run.
REVERSAL = re.compile(r"^Error: time reversal \([0-9.e+-]+->[0-9.e+-]+\) in Icarus Shim VPI!$", re.MULTILINE)


def environment(name, kind=str):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise SystemExit(f"system: SIGNOFF_{name} is not set")
    return kind(value)


# LEVEL SEARCH
# vref is the voltage of the selected tap, since the tree carries no DC current, and the taps
# are uniform rsil units, so one operating point at tap 1024 gives both its level and the gain
# of one tap step. Each pair is one operating point from the core's nodeset in the fixture.
SEARCH_TAP = 1024
GAIN_TAPS = (1024, 1152)


def run_deck(folder, name, text, reversals=False):
    """Run one deck in the bench folder and return its output, failing on any ngspice error."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if reversals:
        output = REVERSAL.sub("", output)
    found = DECK_FAILURE.search(output)
    if done.returncode != 0 or found:
        reason = f"'{found.group(0).strip()}'" if found else f"exit status {done.returncode}"
        stopped = re.search(r"^end_us\s*=\s*(\S+)", done.stdout, re.MULTILINE)
        if stopped:
            reason += f", last time point {float(stopped.group(1)):.4f} us"
        raise SystemExit(f"system: {name} failed ({reason}), see {folder / (name + '.log')}")
    return done.stdout


def figures(output, names):
    """Values printed as 'name = number', for exactly the names asked for."""
    values = {}
    for line in output.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0] in names and words[1] == "=":
            values[words[0]] = float(words[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"system: no value printed for {', '.join(missing)}")
    return values


def code_sources(r0_code, tap_code, vddd):
    lines = [f"vr0_{bit} r0d{bit} 0 dc {vddd * ((r0_code >> bit) & 1)}" for bit in range(8)]
    return lines + [f"vtap_{bit} tapd{bit} 0 dc {vddd * ((tap_code >> bit) & 1)}" for bit in range(11)]


def search_deck(header, netlist, vdd, vddd):
    fixture = (ROOT / "benches/trim_fixture.sp").read_text().splitlines()
    lines = [line for line in fixture if not line.startswith(("vr0_", "vtap_", "vsup", "vlog"))]
    lines = build_deck(header, netlist, "\n".join(lines), "lawseg level search").splitlines()
    lines += [f"vsup vdd 0 dc {vdd}", f"vlog vddd 0 dc {vddd}"]

    # CODE SOURCES
    # The R0 bits that differ between the two pairs follow one swept source, so the second pair is
    # one code step inside the same dc command rather than a second cold operating point.
    lines += ["vpair pair 0 dc 0"]
    for bit in range(8):
        home, following = (HOME_R0 >> bit) & 1, (NEXT_R0 >> bit) & 1
        if home == following:
            lines.append(f"vr0_{bit} r0d{bit} 0 dc {vddd * home}")
        else:
            level = f"v(pair)" if following else "(1 - v(pair))"
            lines.append(f"br0_{bit} r0d{bit} 0 v = {vddd} * {level}")
    lines += [f"vtap_{bit} tapd{bit} 0 dc {vddd * ((SEARCH_TAP >> bit) & 1)}" for bit in range(11)]

    taps = [f"v(xdut.xbody.xtap.t{tap})[0]" for tap in GAIN_TAPS]
    lines += [".options reltol=1e-4", ".control", "dc vpair 0 1 1",
              "let level_home = v(vref)[0]", "let level_next = v(vref)[1]",
              f"let gain_home = ({taps[1]}/{taps[0]} - 1)/{GAIN_TAPS[1] - GAIN_TAPS[0]}",
              "print level_home gain_home level_next", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_search(folder, header, netlist, vdd, vddd):
    """Taps that give 1.200 V at the bench's temperature and supply, for both pairs of the interval change."""
    output = run_deck(folder, "level_search", search_deck(header, netlist, vdd, vddd))
    values = figures(output, ("level_home", "gain_home", "level_next"))
    gain = values["gain_home"]
    levels = {HOME_R0: values["level_home"], NEXT_R0: values["level_next"]}
    if not gain > 0:
        raise SystemExit(f"system: the tap string does not rise with the tap code (gain {gain:.3g} a step)")
    taps = {}
    for r0_code, volts in levels.items():
        # Outside this window the core sits in a false state, and no tap can give a level.
        if not 1.15 <= volts <= 1.25:
            raise SystemExit(f"system: R0 code {r0_code} gives {volts:.6f} V at tap {SEARCH_TAP}, no working state")
        tap = round(SEARCH_TAP + (1.200 / volts - 1) / gain)
        if not 0 <= tap <= 2047:
            raise SystemExit(f"system: the tap range ends before 1.200 V at R0 code {r0_code}")
        taps[r0_code] = tap
        print(f"level search: R0 code {r0_code}, {volts:.6f} V at tap {SEARCH_TAP}, tap {tap} for 1.200 V")
    print(f"search_gain_ppm = {gain * 1e6:.4f}")
    return taps


def table_words(taps):
    """Seven pairs, six boundaries and the commit word. Intervals other than 3 and 4 are plausible fillers."""
    step = taps[NEXT_R0] - taps[HOME_R0]
    pairs = [(HOME_R0 + 8 * (3 - k), taps[HOME_R0] + step * (k - 3)) for k in range(7)]
    pairs[4] = (NEXT_R0, taps[NEXT_R0])
    words = [(r0 << 11) | min(max(tap, 0), 2047) for r0, tap in pairs]
    return words + [temp_c + 64 for temp_c in BOUNDARIES_C] + [0]


def bits(value, count, prefix):
    return [f"{prefix}{index}" for index in reversed(range(count))]


def transient_deck(header, netlist, vdd, vddd):
    schedule = [("clock", round(T_CLOCK * 1e9)), ("reset", round(T_RESET * 1e9)), ("up", round(T_UP * 1e9)), ("down", round(T_DOWN * 1e9)),
                ("home", HOME_TEMP_CODE), ("next", NEXT_TEMP_CODE)]
    lines = [
        "lawseg whole circuit from a supply ramp with segment_ctrl in d_cosim",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/lawseg.spice",
        f".include {ROOT}/benches/load.sp",
        "",
        "* SUPPLIES",
        f"vsup vdd 0 pwl(0 0 10u {vdd})",
        f"vlog vddd 0 pwl(0 0 10u {vddd})",
        "",
        "* CONTROLLER",
        "* Clock, reset and temperature code stay inside the cosimulation, since they reach no analog",
        "* block and every analog clock edge would cost a time step of the whole netlist.",
        '.model controller d_cosim simulation="ivlng" sim_args=["./lawseg_walk.vvp" '
        + " ".join(f'"+{name}+{value}"' for name, value in schedule) + "]",
        "acontroller null [valid s2 s1 s0 " + " ".join(bits(0, 8, "r")) + " " + " ".join(bits(0, 11, "p")) + "] controller",
        "",
        "* CODE OUTPUTS",
        "* The controller's pins become analog through 1.2 V buffers on vddd and 2 kohm, as on the chip.",
        "* The dac's ramp starts at an event that the analog solver meets only when it gets there, so",
        "* its whole edge fell inside one time step and the buffers and shifters switched inside it.",
        "* A 10 ns RC ahead of each buffer lets the step control follow the edge.",
        "adac [" + " ".join(bits(0, 8, "r") + bits(0, 11, "p") + ["s2", "s1", "s0", "valid"]) + "] ["
        + " ".join(f"{name}_d" for name in bits(0, 8, "r") + bits(0, 11, "p") + ["s2", "s1", "s0", "valid"]) + "] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=1n t_fall=1n",
        ".subckt code_buf in out vddd vss",
        "rin in edge 5k",
        "cin edge vss 2p",
        "xp1 mid edge vddd vddd sg13_lv_pmos w=1u l=0.13u",
        "xn1 mid edge vss vss sg13_lv_nmos w=0.5u l=0.13u",
        "xp2 drv mid vddd vddd sg13_lv_pmos w=1u l=0.13u",
        "xn2 drv mid vss vss sg13_lv_nmos w=0.5u l=0.13u",
        "rs drv out 2k",
        ".ends code_buf",
    ]
    for index in range(8):
        lines.append(f"xbuf_r{index} r{index}_d r0c{index} vddd 0 code_buf")
    for index in range(11):
        lines.append(f"xbuf_p{index} p{index}_d tc{index} vddd 0 code_buf")
    pins = " ".join([f"r0c{index}" for index in range(8)] + [f"tc{index}" for index in range(11)])
    lines += [
        "",
        "* MACRO AND ITS LOAD",
        f"xdut vdd vddd 0 vref {pins} lawseg",
        "xload vref vdd 0 vref_load",
        "",
        "* reltol 1e-4: at the default the time-step error can reach about 1 mV, above the walk's steps.",
        "* The print step of 1 us lets the solver take steps up to the clock's half period between",
        "* events. Every code edge is a breakpoint, so the steps after it start small.",
        ".options method=gear reltol=1e-4",
        ".control",
        "save v(vref) i(vsup) i(vlog) " + " ".join(f"v({name}_d)" for name in bits(0, 8, "r") + bits(0, 11, "p") + ["valid"]),
        f"tran 1u {T_END} uic",
        f"meas tran vref_v avg v(vref) from={T_END - T_SETTLE} to={T_END}",
        "let end_us = time[length(time)-1]*1e6",
        "print end_us",
        f"meas tran idd_a avg i(vsup) from={T_END - 10e-6} to={T_END}",
        f"meas tran iddd_a avg i(vlog) from={T_END - 10e-6} to={T_END}",
        "let idd_ua = -(idd_a + iddd_a)*1e6",
        "print idd_ua",
        "wrdata walk.txt v(vref) " + " ".join(f"v({name}_d)" for name in bits(0, 8, "r") + bits(0, 11, "p") + ["valid"]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_walk(path, vddd):
    """Rows of (time, vref, r0 code, tap code, valid) from the wrdata file."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * 21:
            raise SystemExit(f"system: {path} has a line of {len(words)} fields, not 42")
        values = [float(word) for word in words[1::2]]
        levels = [value > vddd / 2 for value in values[1:]]
        r0 = sum(bit << (7 - index) for index, bit in enumerate(levels[:8]))
        tap = sum(bit << (10 - index) for index, bit in enumerate(levels[8:19]))
        rows.append((float(words[0]), values[0], r0, tap, levels[19]))
    if not rows:
        raise SystemExit(f"system: {path} is empty")
    return rows


def excursion(rows, start, stop):
    """Steps of the presented pair in the window, each step's size, and how far vref went beyond its two levels."""
    window = [row for row in rows if start <= row[0] <= stop]
    changes = [index for index in range(1, len(window)) if window[index][2:4] != window[index - 1][2:4]]
    if not changes:
        raise SystemExit(f"system: the code pair never moved between {start * 1e6:.0f} and {stop * 1e6:.0f} us")
    marks = changes + [len(window)]
    steps, peak = [], 0.0
    for first, following in zip(marks, marks[1:]):
        before, after = window[first - 1][1], window[following - 1][1]
        low, high = min(before, after), max(before, after)
        values = [row[1] for row in window[first:following]]
        peak = max(peak, max(values) - high, low - min(values))
        steps.append(after - before)
    return len(changes), max(abs(step) for step in steps), peak


def main():
    parser = argparse.ArgumentParser(description="Whole-circuit bench with the controller in d_cosim.")
    parser.parse_args()
    folder = Path(environment("DIR"))
    header, netlist = environment("HEADER"), environment("NETLIST")
    vdd, vddd = environment("VDD", float), environment("VDDD", float)
    if not COSIM.is_file():
        raise SystemExit(f"system: {COSIM} is missing; run make cosim")
    taps = level_search(folder, header, netlist, vdd, vddd)
    (folder / "table.hex").write_text("\n".join(f"{word:05x}" for word in table_words(taps)) + "\n")
    link = folder / COSIM.name
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    output = run_deck(folder, "system", transient_deck(header, netlist, vdd, vddd), reversals=True)
    values = figures(output, ("end_us", "vref_v", "idd_ua"))
    reversals = len(REVERSAL.findall((folder / "system.log").read_text()))
    rows = read_walk(folder / "walk.txt", vddd)
    # A transient that stops early still leaves its vectors, so no figure counts unless it reached its end.
    if abs(values["end_us"] - T_END * 1e6) > 1e-3 or abs(rows[-1][0] - T_END) > 1e-9:
        raise SystemExit(f"system: the transient ended at {values['end_us']:.4f} us, before {T_END * 1e6:.0f} us")
    if not rows[-1][4]:
        raise SystemExit("system: the table was never accepted (table_valid low at the end)")
    for time, wanted in ((T_UP, HOME_R0), (T_DOWN, NEXT_R0), (T_END, HOME_R0)):
        pair = [row for row in rows if row[0] <= time][-1][2:4]
        if pair != (wanted, taps[wanted]):
            raise SystemExit(f"system: the pair at {time * 1e6:.0f} us is {pair}, not {(wanted, taps[wanted])}")
    count_up, step_up, peak_up = excursion(rows, T_UP, T_DOWN)
    count_down, step_down, peak_down = excursion(rows, T_DOWN, T_END)
    print(f"vref_v = {values['vref_v']:.7f}")
    print(f"idd_ua = {values['idd_ua']:.3f}")
    print(f"walk_steps = {count_up + count_down}")
    print(f"largest_step_uv = {max(step_up, step_down) * 1e6:.3f}")
    print(f"peak_excursion_uv = {max(peak_up, peak_down) * 1e6:.3f}")
    print(f"time_reversals = {reversals}")
    print(f"home_tap = {taps[HOME_R0]}")
    print(f"next_tap = {taps[NEXT_R0]}")
    print(f"netlist: schematic, {netlist} with spice/lawseg.spice and its estimated wire loads")


if __name__ == "__main__":
    main()
