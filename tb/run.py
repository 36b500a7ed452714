#!/usr/bin/env python3
import argparse
import json
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
CASES = ("lock_12", "lock_14", "lock_16", "trim_majority", "trim_fail", "reference_stop", "reference_stop_after_edge",
         "override_unreachable", "overlap_3pct", "neighbour_band", "neighbour_band_up", "reference_step",
         "reference_step_sweep", "dont_care_writes", "enable_clear", "relock", "ratio_change", "relock_fresh_count",
         "cold_start")
COLD_START_FIGURES = ("lock_time_us", "band", "trim_code", "trim_fail", "search_fail")


def arguments():
    parser = argparse.ArgumentParser(description="cocotb bench of berylpll_ctrl around the per-cycle loop model")
    parser.add_argument("--params", default=str(ROOT / "tests/cases/model_typical.json"))
    parser.add_argument("--case", nargs="+", action="extend", choices=CASES, metavar="NAME")
    parser.add_argument("--ratio", type=int, choices=(12, 14, 16), default=16)
    parser.add_argument("--out", default=str(ROOT / "build/logic"))
    return parser.parse_args()


def results(path):
    """Pass or failure message of each test case in cocotb's xUnit file."""
    outcome = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        outcome[case.get("name")] = None if problem is None else (problem.get("message") or "failed")
    return outcome


def main():
    args = arguments()
    for path in (ROOT, TB):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    from berylpll.cycle import load_parameters
    from cocotb_tools.runner import get_runner

    params = pathlib.Path(args.params).resolve()
    load_parameters(params)
    cases = list(dict.fromkeys(args.case)) if args.case else list(CASES)
    out = pathlib.Path(args.out).resolve()
    (out / "cases").mkdir(parents=True, exist_ok=True)
    for stale in (out / "cases").glob("*.json"):
        stale.unlink()
    results_file = out / "results.xml"
    if results_file.exists():
        results_file.unlink()

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="berylpll_ctrl",
                 build_dir=out / "sim_build", timescale=("1ps", "1ps"), always=True,
                 log_file=out / "build.log")
    environment = {"BERYLPLL_PARAMS": str(params), "BERYLPLL_RATIO": str(args.ratio),
                   "BERYLPLL_OUT": str(out), "COCOTB_RANDOM_SEED": "1"}
    try:
        runner.test(test_module="ctrl_bench", hdl_toplevel="berylpll_ctrl", testcase=cases,
                    build_dir=out / "sim_build", test_dir=out, results_xml=str(results_file),
                    extra_env=environment, log_file=out / "sim.log")
    except SystemExit as stop:
        print(f"simulation ended with status {stop.code}, log in {out / 'sim.log'}", file=sys.stderr)
    if not results_file.exists():
        print(f"no results from the simulation, log in {out / 'sim.log'}", file=sys.stderr)
        return 2

    outcome = results(results_file)
    failures = 0
    for case in cases:
        record_path = out / "cases" / f"{case}.json"
        record = json.loads(record_path.read_text()) if record_path.exists() else {"figures": {}, "failures": []}
        if case not in outcome:
            message = "did not run"
        else:
            message = outcome[case]
        passed = message is None and not record["failures"]
        failures += not passed
        figures = ", ".join(f"{name} {value}" for name, value in record["figures"].items())
        print(f"case {case}: {'pass' if passed else 'fail'}{'  ' + figures if figures else ''}")
        for problem in record["failures"] or ([] if passed else [message]):
            print(f"    {problem}")
        if case == "cold_start":
            for name in COLD_START_FIGURES:
                if name in record["figures"]:
                    print(f"{name} = {record['figures'][name]}")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")

    if args.case and "cold_start" in cases:
        cold = json.loads((out / "cases" / "cold_start.json").read_text()) if (out / "cases" / "cold_start.json").exists() else {}
        if not cold.get("figures", {}).get("locked"):
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
