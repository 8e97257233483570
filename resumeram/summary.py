# ============================================================================
# summary.py : figure of a signoff sim log, as an exit status
# ============================================================================

import re
import sys


def figure(text, bench, name):
    """The value that a signoff sim log gives for bench.name; every corner line of the bench must give it."""
    lines = [line for line in text.split("\n") if re.match(rf"{re.escape(bench)} [^:]+: ", line)]
    if not lines:
        raise ValueError(f"the log has no result line of bench {bench}")
    values = []
    for line in lines:
        found = re.search(rf"(?:: |, ){re.escape(name)}=([-+0-9.eE]+)(?:,|$)", line)
        if not found:
            raise ValueError(f"no {name} in: {line[:200]}")
        values.append(float(found[1]))
    return max(values)


def main(argv):
    path, bench, name = argv
    try:
        value = figure(open(path).read(), bench, name)
    except (OSError, ValueError) as error:
        print(f"{bench}.{name}: {error}", file=sys.stderr)
        return 2
    print(f"{bench}.{name} = {value:g}")
    return 0 if value == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
