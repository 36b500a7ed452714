import importlib
import sys

SUBCOMMANDS = ("ring", "alpha", "pushing", "drift", "loop", "model", "core", "mismatch", "v2i")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in SUBCOMMANDS:
        print(f"usage: python3 -m berylpll.characterise {{{','.join(SUBCOMMANDS)}}} [arguments]", file=sys.stderr)
        return 2
    module = importlib.import_module(f"berylpll.characterise.{argv[0]}")
    sys.argv = [f"berylpll.characterise {argv[0]}"] + argv[1:]
    result = module.main()
    return 0 if result is None else int(result)


if __name__ == "__main__":
    sys.exit(main())
