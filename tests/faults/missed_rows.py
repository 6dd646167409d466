"""Exit 0 when a finished loop bench run misses at least one of the named rows of signoff/pll.toml."""
import re
import sys
import tomllib


def main(output, names):
    text = open(output, errors="replace").read()
    if not re.search(r"^\s*(loop\.)?stage_total_wall_s\s*=", text, re.M):
        sys.exit("%s: the loop bench did not finish, so no row is decided" % output)
    with open("signoff/pll.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    missed = 0
    for name in names:
        row = rows[name]
        figure = row["figure"].split(".", 1)[1]
        found = re.findall(r"^\s*(?:loop\.)?%s\s*=\s*(\S+)" % re.escape(figure), text, re.M)
        if not found:
            verdict = "missed, not printed"
        else:
            value = float(found[-1])
            met = value <= row.get("max", float("inf")) and value >= row.get("min", float("-inf"))
            verdict = "%s = %g, %s" % (figure, value, "met" if met else "missed")
        missed += verdict.endswith("missed") or "not printed" in verdict
        print("%s: %s" % (name, verdict))
    if not missed:
        sys.exit("every row met: the planted bug was not caught")
    print("caught by %d of %d rows" % (missed, len(names)))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
