import os
import sys

sys.path.insert(0, os.getcwd())
from opal import measure, ngspice, startup  # noqa: E402

HEADER, NETLIST, FOLDER, VDD = ngspice.environment("startup")

try:
    figures = startup.simulate(HEADER, NETLIST, FOLDER, VDD)
except (ngspice.SimulationError, measure.MeasureError) as error:
    print("startup failed:", error, file=sys.stderr)
    sys.exit(1)

for name, value in figures.items():
    print("%s = %.4g" % (name, value))
print("ngspice_cpu_s = %.0f" % sum(ngspice.CPU_SECONDS.values()))
