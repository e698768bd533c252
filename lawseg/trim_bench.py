import argparse
import os
import re
import sys

from .ngspice import SESSION_OPTIONS, NgspiceSession, SimulationError
from .trim import TRIM_TEMP, Sweep, SweepError, TrimError, run_trim, write_report

TRIM_SUPPLY = 3.3


def build_deck(header, netlist, fixture_text, title="lawseg trim bench"):
    lines = [title, f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
    # The session runs in its own folder, so the fixture's includes are taken from the project root.
    for line in fixture_text.rstrip("\n").splitlines():
        include = re.match(r"(?i)(\.include\s+)(['\"]?)([^'\"\s]+)\2\s*$", line)
        lines.append(include[1] + os.path.abspath(include[3]) if include else line)
    return "\n".join(lines) + "\n"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lawseg.trim_bench",
                                     description="Production trim of lawseg on one ngspice session.")
    parser.add_argument("--fixture", required=True, help="deck lines that instantiate the circuit and its code sources")
    parser.add_argument("--report", help="report file (default: report.txt in the work folder)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models file (SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cells (SIGNOFF_NETLIST)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="work folder (SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=_number(os.environ.get("SIGNOFF_VDD")),
                        help="corner supply for vref at 27 C (SIGNOFF_VDD)")
    parser.add_argument("--vddd", type=float, default=_number(os.environ.get("SIGNOFF_VDDD")),
                        help="logic-high level of the code bits (SIGNOFF_VDDD)")
    parser.add_argument("--seed", type=int, default=_number(os.environ.get("SIGNOFF_SEED"), int),
                        help="ngspice rndseed (SIGNOFF_SEED)")
    parser.add_argument("--spiceinit-dir", default=os.environ.get("SPICE_USERINIT_DIR"),
                        help="folder whose .spiceinit is read (SPICE_USERINIT_DIR)")
    parser.add_argument("--options", default=SESSION_OPTIONS, help="text of the .options line")
    parser.add_argument("--sweep", help="CSV of the R0 sweep, used in place of simulating it")
    arguments = parser.parse_args(argv)

    missing = [name for name in ("header", "netlist", "dir", "vdd", "vddd") if getattr(arguments, name) is None]
    if missing:
        parser.error("no value for " + ", ".join("--" + name for name in missing)
                     + " (give the option or the SIGNOFF_ variable)")
    for name in ("header", "netlist", "fixture"):
        if not os.path.isfile(getattr(arguments, name)):
            parser.error(f"--{name} {getattr(arguments, name)} is not a file")
    return arguments


def _number(text, kind=float):
    if text is None or not text.strip():
        return None
    try:
        return kind(text)
    except ValueError:
        sys.exit(f"trim_bench: '{text}' is not a number")


def main(argv=None):
    arguments = parse_arguments(argv)
    os.makedirs(arguments.dir, exist_ok=True)
    report_path = arguments.report or os.path.join(arguments.dir, "report.txt")
    with open(arguments.fixture) as handle:
        deck = build_deck(arguments.header, arguments.netlist, handle.read())
    with open(os.path.join(arguments.dir, "trim_deck.sp"), "w") as handle:
        handle.write(deck + f".options {arguments.options}\n.end\n")

    try:
        sweep = Sweep.from_csv(arguments.sweep) if arguments.sweep else None
        with NgspiceSession(deck, arguments.vddd, supply=TRIM_SUPPLY, options=arguments.options,
                            init_dir=arguments.spiceinit_dir, seed=arguments.seed,
                            log_path=os.path.join(arguments.dir, "trim_ngspice.log")) as session:
            report = run_trim(session, sweep)
            centre = report["intervals"][report["centre_interval"]]
            session.set_supply(arguments.vdd)
            vref27 = session.vref(centre["r0_code"], centre["tap_code"], TRIM_TEMP)
            points = session.points
    except (SimulationError, TrimError, SweepError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1

    report["corner_vdd_v"] = arguments.vdd
    report["corner_vref27_v"] = vref27
    report["simulated_points"] = points
    write_report(report, report_path)
    sweep_points = {(row["r0_code"], row["temp_c"]): row["vref_v"] for row in report["sweep_points"]}
    Sweep(sweep_points, report["sweep_source"]).write_csv(os.path.join(arguments.dir, "sweep.csv"))

    figures = dict(tc_ppm=report["tc_ppm"], vref27_v=vref27,
                   untrimmed_vref27_v=report["untrimmed_vref27_v"], untrimmed_tc_ppm=report["untrimmed_tc_ppm"],
                   points=points, max_tap_step_uv=report["max_tap_step_v"] * 1e6)
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    for row in report["intervals"]:
        for name in ("r0_code", "tap_code", "r0_low_margin", "r0_high_margin", "tap_low_margin", "tap_high_margin"):
            print(f"{name}_{row['index']} = {row[name]}")
        for kind in ("r0", "tap"):
            if row[kind + "_clamp"]:
                print(f"clamp: interval {row['index']} {kind} code held at its {row[kind + '_clamp']} end")
    print(f"netlist: {os.path.abspath(arguments.netlist)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
