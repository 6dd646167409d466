"""Exit 0 when signoff's verdicts in a bench run's output miss at least one of the named rows.

A row that is not measured decides nothing, so a bench that failed to run never counts as a catch.
"""
import re
import sys


def main(output, names):
    text = open(output, errors="replace").read()
    missed, undecided = [], []
    for name in names:
        verdicts = re.findall(r"^row %s, (met|missed|not measured)\b(.*)$" % re.escape(name), text, re.M)
        if not verdicts:
            undecided.append(name)
            print("%s: no verdict in %s" % (name, output))
            continue
        for verdict, rest in verdicts:
            print("%s: %s%s" % (name, verdict, rest))
            if verdict == "missed":
                missed.append(name)
            elif verdict == "not measured":
                undecided.append(name)
    if undecided:
        sys.exit("undecided rows: %s" % ", ".join(undecided))
    if not missed:
        sys.exit("every row met: the planted bug was not caught")
    print("caught by %d of %d rows" % (len(set(missed)), len(names)))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
