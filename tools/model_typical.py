import argparse
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "tt_27c_1v80"
COMMAND = f"signoff sim signoff/berylpll.toml model --corner {CORNER}"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True)
    # a file from circuits that differ from a commit could not be traced back to one
    if dirty.stdout.strip():
        raise SystemExit("model_typical: the worktree has uncommitted changes, so the file would name no commit")
    return head.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description="tests/cases/model_typical.json from a model bench run at tt_27c_1v80")
    parser.add_argument("run", type=pathlib.Path, help="the run folder that holds model_params.json")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "tests" / "cases" / "model_typical.json")
    options = parser.parse_args()

    path = options.run / "model_params.json"
    data = json.loads(path.read_text())
    if f"at {CORNER}" not in data.get("source", ""):
        raise SystemExit(f"model_typical: {path} does not come from the model bench at {CORNER}")
    data["source"] = (f"written by tools/model_typical.py (make model-typical) from the model_params.json of "
                      f"python3 -m berylpll.characterise model, the model bench of signoff/berylpll.toml, run as "
                      f"`{COMMAND}` on commit {commit()}: {data['source']}; every other key is the bench's own")
    options.out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"model_typical: {options.out.relative_to(ROOT)} from {path}")


if __name__ == "__main__":
    sys.exit(main())
