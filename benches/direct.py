#!/usr/bin/env python3
"""The whole loop on transistors, from the settling run's start until settled."""
import os
import resource
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))

import loop  # noqa: E402
from loop import measure, np, TREF, VDD, PRESET_CYCLES  # noqa: E402

DIRECT_CYCLES = 90


def main():
    band, _, _ = loop.band_search()
    print("band = %d" % band)
    first = loop.align(lambda first, name: loop.core_deck(band, 0, first, None, first + PRESET_CYCLES * TREF + 25e-9,
                                                          first + (PRESET_CYCLES - 0.5) * TREF),
                       "direct_probe", "v(xcore.xfront.ref)", "v(xcore.fb)")
    release = first + (PRESET_CYCLES - 0.5) * TREF
    stop = first + (PRESET_CYCLES + DIRECT_CYCLES) * TREF + 2e-9
    wave = loop.run_all([("direct", loop.core_deck(band, 0, first, None, stop, release))])["direct"]

    t = wave["time"]
    ref = measure.crossings(t, wave["v(xcore.xfront.ref)"], VDD / 2)
    fb = measure.crossings(t, wave["v(xcore.fb)"], VDD / 2)
    clk = measure.crossings(t, wave["v(xcore.clk)"], VDD / 2)
    errors = measure.phase_errors(ref[ref > release], fb, keep_unmatched=True)
    print("start_error_ps = %.1f" % (errors[0] * 1e12))
    print("locked_cycles = %d" % measure.locked_cycles(np.nan_to_num(errors, nan=1.0), loop.LOCK_WINDOW))
    print("final_error_ps = %.1f" % (np.nanmean(errors[-10:]) * 1e12))
    print("count_error = %d" % measure.count_errors(clk, fb[fb > release], loop.N))
    print("vlock_v = %.4f" % np.mean(wave["v(xcore.vctrl)"][t > t[-1] - 10 * TREF]))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_minutes = %.1f" % ((used.ru_utime + used.ru_stime) / 60))
    np.savetxt(os.path.join(loop.FOLDER, "direct_errors.txt"), errors)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, loop.ngspice.SimulationError) as error:
        print("direct run failed: %s" % error, file=sys.stderr)
        sys.exit(1)
