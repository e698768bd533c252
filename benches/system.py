import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lawseg.trim_bench import build_deck  # noqa: E402

COSIM = ROOT / "build/logic/lawseg_cosim.vvp"
CLOCK_HZ = 1e6
WALK_CLOCKS = 8
BOUNDARIES_C = (-25, 0, 25, 55, 85, 110)
HOME_R0, NEXT_R0 = 128, 120
T_RESET = 14e-6
T_UP, T_DOWN, T_END = 60e-6, 150e-6, 240e-6
HOME_TEMP_CODE, NEXT_TEMP_CODE = 27 + 64, 58 + 64


def environment(name, kind=str):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise SystemExit(f"system: SIGNOFF_{name} is not set")
    return kind(value)


# LEVEL SEARCH
# A DC operating point of the whole netlist takes from one minute to far longer, so the level is
# found in one transient. vref is proportional to R4 at the chosen tap, whatever the R0 code, so one
# tap step measured at the home pair gives the tap of 1.200 V for both pairs.
SEARCH_TAPS = (1024, 1152)
SEARCH_STATES = ((HOME_R0, SEARCH_TAPS[0], 50e-6), (HOME_R0, SEARCH_TAPS[1], 20e-6), (NEXT_R0, SEARCH_TAPS[0], 30e-6))
EDGE = 20e-9


def search_deck(header, netlist, vdd, vddd):
    fixture = (ROOT / "benches/trim_fixture.sp").read_text().splitlines()
    lines = [line for line in fixture if not line.startswith(("vr0_", "vtap_", "vsup", "vlog", ".nodeset"))]
    lines = build_deck(header, netlist, "\n".join(lines), "lawseg level search").splitlines()
    lines += [f"vsup vdd 0 pwl(0 0 10u {vdd})", f"vlog vddd 0 pwl(0 0 10u {vddd})"]
    for prefix, count, field in (("r0", 8, 0), ("tap", 11, 1)):
        for bit in range(count):
            points, time = [], 0.0
            for index, state in enumerate(SEARCH_STATES):
                level = vddd * ((state[field] >> bit) & 1)
                points.append(f"{time + (EDGE if index else 0):.9g} {level}")
                time += state[2]
                points.append(f"{time:.9g} {level}")
            lines.append(f"v{prefix}_{bit} {prefix}d{bit} 0 pwl({' '.join(points)})")
    ends, time = [], 0.0
    for state in SEARCH_STATES:
        time += state[2]
        ends.append(time)
    # reltol 1e-4 keeps the time-step error well below the level steps that the search reads. The ramp
    # starts from zero with uic, which is the state of a ramp from zero.
    lines += [".options method=gear reltol=1e-4", ".control", "save v(vref)", f"tran 100n {ends[-1]:.9g} uic"]
    for index, end in enumerate(ends):
        lines.append(f"meas tran level_{index} avg v(vref) from={end - 2e-6:.9g} to={end:.9g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_search(folder, header, netlist, vdd, vddd):
    """Taps that give 1.200 V at the bench's temperature and supply, for both pairs of the interval change."""
    (folder / "level_search.sp").write_text(search_deck(header, netlist, vdd, vddd))
    done = subprocess.run(["ngspice", "-b", "level_search.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "level_search.log").write_text(done.stdout + done.stderr)
    levels = {}
    for line in done.stdout.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0].startswith("level_") and words[1] == "=":
            levels[int(words[0][6:])] = float(words[2])
    if done.returncode != 0 or sorted(levels) != [0, 1, 2]:
        raise SystemExit(f"system: the level search failed, see {folder / 'level_search.log'}")
    home, stepped, other = levels[0], levels[1], levels[2]
    gain = (stepped / home - 1) / (SEARCH_TAPS[1] - SEARCH_TAPS[0])
    if not gain > 0:
        raise SystemExit(f"system: vref does not rise with the tap code ({home:.6f} V to {stepped:.6f} V)")
    taps = {}
    for r0_code, volts in ((HOME_R0, home), (NEXT_R0, other)):
        tap = round(SEARCH_TAPS[0] + (1.200 / volts - 1) / gain)
        if not 0 <= tap <= 2047:
            raise SystemExit(f"system: the tap range ends before 1.200 V at R0 code {r0_code}")
        taps[r0_code] = tap
        print(f"level search: R0 code {r0_code}, {volts:.6f} V at tap {SEARCH_TAPS[0]}, tap {tap} for 1.200 V")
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
    temp_bits = bits(0, 8, "t")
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
        '.model controller d_cosim simulation="ivlng" sim_args=["./lawseg_cosim.vvp"]',
        "acontroller [clk rst_n " + " ".join(temp_bits) + "] [valid s2 s1 s0 "
        + " ".join(bits(0, 8, "r")) + " " + " ".join(bits(0, 11, "p")) + "] controller",
        f"vclk clk_a 0 pulse(0 {vddd} 0.5u 5n 5n {0.5 / CLOCK_HZ - 5e-9} {1 / CLOCK_HZ})",
        f"vrst rst_a 0 pwl(0 0 {T_RESET} 0 {T_RESET + 20e-9} {vddd})",
    ]
    for index in range(8):
        home, other = (HOME_TEMP_CODE >> index) & 1, (NEXT_TEMP_CODE >> index) & 1
        points = [(0, home), (T_UP, home), (T_UP + 20e-9, other), (T_DOWN, other), (T_DOWN + 20e-9, home)]
        lines.append(f"vt{index} t{index}_a 0 pwl(" + " ".join(f"{time:.9g} {level * vddd}" for time, level in points) + ")")
    lines += [
        "abridge [clk_a rst_a " + " ".join(f"{name}_a" for name in temp_bits) + "] [clk rst_n " + " ".join(temp_bits) + "] to_digital",
        f".model to_digital adc_bridge in_low={0.3 * vddd} in_high={0.7 * vddd}",
        "",
        "* CODE OUTPUTS",
        "* The controller's pins become analog through 1.2 V buffers on vddd and 2 kohm, as on the chip.",
        "adac [" + " ".join(bits(0, 8, "r") + bits(0, 11, "p") + ["s2", "s1", "s0", "valid"]) + "] ["
        + " ".join(f"{name}_d" for name in bits(0, 8, "r") + bits(0, 11, "p") + ["s2", "s1", "s0", "valid"]) + "] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=1n t_fall=1n",
        ".subckt code_buf in out vddd vss",
        "xp1 mid in vddd vddd sg13_lv_pmos w=1u l=0.13u",
        "xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u",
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
        ".options method=gear reltol=1e-4",
        ".control",
        "save v(vref) i(vsup) i(vlog) " + " ".join(f"v({name}_d)" for name in bits(0, 8, "r") + bits(0, 11, "p") + ["valid"]),
        f"tran 100n {T_END} uic",
        f"meas tran vref_v find v(vref) at={T_END}",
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
    link = folder / "lawseg_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    (folder / "system.sp").write_text(transient_deck(header, netlist, vdd, vddd))
    done = subprocess.run(["ngspice", "-b", "system.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "system.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "vref_v" not in done.stdout:
        raise SystemExit(f"system: ngspice failed, see {folder / 'system.log'}")
    for line in done.stdout.split("\n"):
        if line.startswith(("vref_v", "idd_ua")):
            print(line)
    rows = read_walk(folder / "walk.txt", vddd)
    if not rows[-1][4]:
        raise SystemExit("system: the table was never accepted (table_valid low at the end)")
    if rows[-1][2:4] != (HOME_R0, taps[HOME_R0]):
        raise SystemExit(f"system: the pair at the end is {rows[-1][2:4]}, not the home pair {(HOME_R0, taps[HOME_R0])}")
    count_up, step_up, peak_up = excursion(rows, T_UP, T_DOWN)
    count_down, step_down, peak_down = excursion(rows, T_DOWN, T_END)
    print(f"walk_steps = {count_up + count_down}")
    print(f"largest_step_uv = {max(step_up, step_down) * 1e6:.3f}")
    print(f"peak_excursion_uv = {max(peak_up, peak_down) * 1e6:.3f}")
    print(f"home_tap = {taps[HOME_R0]}")
    print(f"next_tap = {taps[NEXT_R0]}")
    print(f"netlist: schematic, {netlist} with spice/lawseg.spice and its estimated wire loads")


if __name__ == "__main__":
    main()
