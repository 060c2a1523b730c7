#!/usr/bin/env python3
"""March bench: the trim search, then checkerboard and inverse on all 16 words."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from easel import bench, measure, ngspice, stimulus  # noqa: E402


def main():
    setting = bench.Setting.from_environment()
    result = bench.search(setting, minutes=40)

    # March at the corner's supply and temperature with the returned code
    cycles = stimulus.march_cycles()
    lines = bench.frame(setting, setting.vdd, setting.temp, "march")
    stimulus_lines, times = bench.stimulus_lines(cycles, setting.vdd, result["trim_code"])
    lines += stimulus_lines
    lines += bench.transient(cycles, times, [], bench.sample_measures(times), bench.LOGIC_STEP)
    deck = setting.folder / "march.sp"
    deck.write_text("\n".join(lines) + "\n")
    print(f"march of {len(cycles)} cycles at {setting.corner} with code {result['trim_code']}", flush=True)
    text = ngspice.run(deck, minutes=80)
    ngspice.check_temperature(text, setting.temp, deck.name)
    found, _ = measure.values(text)
    errors = measure.bit_errors(bench.sampled_reads(found, times), stimulus.expected_reads(cycles), setting.vdd)

    print(f"bit_errors = {errors}")
    print(f"trim_code = {result['trim_code']}")
    print(f"first_code = {'nan' if result['first_code'] is None else result['first_code']}")
    print(f"search_fail = {result['search_fail']}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError) as error:
        sys.exit(f"march: {error}")
