#!/usr/bin/env python3
"""Settling runs with the front end's blocks swapped from behavioural to transistors one at a time."""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))

import loop  # noqa: E402

MODELS = {"xbias": "bias_model", "xpfd": "pfd_model", "xpump": "pump_model",
          "xamp": "pump_amp_model", "xfilter": "loop_filter_model", "xv2i": "v2i_model"}
STAGES = [
    ("behavioural", ["xbias", "xpfd", "xpump", "xamp", "xfilter", "xv2i"]),
    ("pfd", ["xbias", "xpump", "xamp", "xfilter", "xv2i"]),
    ("pump", ["xfilter", "xv2i"]),
    ("filter", ["xv2i"]),
    ("v2i", []),
]


def v2i_parameters(fit):
    """Transconductance and threshold of the behavioural V/I, from the ring current of the fit runs."""
    vctrl, current = fit["rows"][:, 0], fit["rows"][:, 2]
    line, _ = loop.measure.polyfit(vctrl, current, 1)
    gm, offset = line.coeffs[0], line.coeffs[1]
    if not gm > 0:
        raise loop.measure.MeasureError("ring current does not rise with the control voltage")
    # iunit is one 512th of the ring current, as in the mirror of v2i
    return "gm=%g vt=%g gamma=%g" % (gm, -offset / gm, 1 / 512)


def front(stage, behavioural, parameters):
    text = open(os.path.join(loop.ROOT, "spice", "pll_front.spice")).read()
    for instance in behavioural:
        model = (MODELS[instance] + " " + parameters.get(instance, "")).strip()
        text = re.sub(r"^(%s\s.*\s)\S+$" % instance, r"\g<1>" + model, text, flags=re.M)
    models = open(os.path.join(loop.ROOT, "spice", "bringup_models.spice")).read()
    path = os.path.join(loop.FOLDER, "front_%s.spice" % stage)
    with open(path, "w") as handle:
        handle.write(models + "\n" + text)
    return path


def main():
    band, _, _ = loop.band_search()
    fit = loop.fit_oscillator(band)
    print("band = %d" % band)
    for stage, behavioural in STAGES:
        loop.SPICE["pll_front"] = front(stage, behavioural, {"xv2i": v2i_parameters(fit)})
        settle = loop.settling_run(band, fit, name="settle_" + stage)
        print("# stage %s: behavioural %s" % (stage, " ".join(MODELS[i] for i in behavioural) or "none"))
        print("start_error_%s_ps = %.1f" % (stage, settle["start_error"] * 1e12))
        print("locked_cycles_%s = %d" % (stage, settle["locked"]))
        print("final_error_%s_ps = %.1f" % (stage, settle["final_error"] * 1e12))
        print("vlock_%s_v = %.4f" % (stage, settle["vlock"]))


if __name__ == "__main__":
    try:
        main()
    except (loop.measure.MeasureError, loop.ngspice.SimulationError) as error:
        print("bring-up failed: %s" % error, file=sys.stderr)
        sys.exit(1)
