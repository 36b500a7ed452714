#!/usr/bin/env python3
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description="Icarus reset test of berylpll_ctrl")
    parser.add_argument("--out", default=str(ROOT / "build/logic/reset"))
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        print("no RTL under rtl/", file=sys.stderr)
        return 2
    image = out / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test",
                            *sources, str(ROOT / "tb/reset_test.sv")], capture_output=True, text=True)
    (out / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        print(build.stderr, file=sys.stderr)
        return 2
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=out)
    (out / "run.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        print(f"reset test did not finish, log in {out / 'run.log'}", file=sys.stderr)
        return 2
    for line in run.stdout.splitlines():
        if line.startswith("unknown output bit"):
            print(line)
    print(f"unknown_outputs = {found[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
