import argparse
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from opal import logic

GENERATOR = "tests/cases/logic_rings.py"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic bench's ring curves from the model bench's parameters")
    parser.add_argument("--run", required=True, help="the model bench run that wrote the parameters")
    parser.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "logic_rings.json"))
    for corner in logic.CORNERS:
        parser.add_argument(f"--{corner}", required=True, help=f"model_parameters.json of the {corner} run")
    options = parser.parse_args(argv)

    corners = {}
    try:
        for corner in logic.CORNERS:
            with open(getattr(options, corner)) as handle:
                corners[corner] = logic.corner_ring(json.load(handle), corner)
        data = {"source": f"{options.run}; written by {GENERATOR}", "corners": corners}
        logic.rings(data)
    except (OSError, ValueError, logic.LogicError) as error:
        print("logic rings:", error, file=sys.stderr)
        return 1

    # one band a line keeps the file readable and its diffs small
    lines = ["{", '  "source": %s,' % json.dumps(data["source"]), '  "corners": {']
    for number, corner in enumerate(logic.CORNERS):
        entry = corners[corner]
        lines.append('    "%s": {' % corner)
        lines.append('      "pfd_reset": %s,' % json.dumps(entry["pfd_reset"]))
        lines.append('      "vmid": %s,' % json.dumps(entry["vmid"]))
        lines.append('      "ring": [')
        rows = [json.dumps(row) for row in entry["ring"]]
        lines += ["        " + row + ("," if k < len(rows) - 1 else "") for k, row in enumerate(rows)]
        lines.append("      ]")
        lines.append("    }" + ("," if number < len(logic.CORNERS) - 1 else ""))
    lines += ["  }", "}"]
    with open(options.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
