#!/usr/bin/env python3
"""Mode changes of the whole circuit: pd and rst_n against the calibration's search, and wake-up after a long power-down."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import kit

sys.path[:0] = [str(kit.ROOT), str(kit.ROOT / "benches")]
import loops  # noqa: E402
import top_post  # noqa: E402
from measure import MeasureError, done_events, read_wrdata  # noqa: E402

RUNS = kit.ROOT / "build" / "modes"
EXTRACTED = kit.ROOT / "build" / "extracted" / "gm_cell_merged.spice"
RAMP = 1e-6
RESET = 1e-6
# wait of 192 periods before the search, from the fall of pd
WAIT = 192 / 32e6
SAVED = ["v(pd)", "v(rst_n)", "v(done)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
         "i(v.xsupply.vsup)"]


@dataclass(frozen=True)
class Case:
    name: str
    pd: tuple       # (rise, fall) of the pd pin
    reset: tuple    # (fall, rise) of a second rst_n pulse, or ()
    stop: float
    expected: str


CASES = {
    "pd_in_search": Case("pd_in_search", (8.0e-6, 9.0e-6), (), 19.2e-6,
                         "one search only, done once after pd falls plus the wait, code as undisturbed"),
    "reset_in_pd": Case("reset_in_pd", (11.5e-6, 13.0e-6), (12.0e-6, 12.1e-6), 23.2e-6,
                        "done after the first search, low from the reset, a new search once pd falls, same code"),
    "pd_from_power_up": Case("pd_from_power_up", (0.0, 3.0e-6), (), 13.2e-6,
                             "no search while pd is high, one search after it falls, code as undisturbed"),
}


# wake-up after this long in power-down
LONG_SLEEP = 100e-6
TOP = kit.ROOT / "benches" / "top.sp"
TOP_PD = "vpd pd_s 0 pwl(0 0 21u 0 21.001u {vdd} 41u {vdd} 41.001u 0)"
TOP_STOP = "tran 2n 47u 0 10n"
TOP_PINS = "xlogic clk rst_n done logic_pins reset=1u clocks=672"
TONE_END = 21e-6


def pwl(points):
    return " ".join(f"{time:.6g} {level}" for time, level in points)


def pins(case, vdd):
    """pd and rst_n pins through 1 kOhm with 1 ns edges, 1 pF a pin."""
    rise, fall = case.pd
    pd = [(0, vdd if rise <= 0 else 0)]
    if rise > 0:
        pd += [(rise, 0), (rise + 1e-9, vdd)]
    pd += [(fall, vdd), (fall + 1e-9, 0)]
    reset = [(0, 0), (RESET, 0), (RESET + 1e-9, vdd)]
    if case.reset:
        low, high = case.reset
        reset += [(low, vdd), (low + 1e-9, 0), (high, 0), (high + 1e-9, vdd)]
    return f"""vpd pd_s 0 pwl({pwl(pd)})
rpd pd_s pd 1k
cppd pd 0 1p
vrst rst_s 0 pwl({pwl(reset)})
rrst rst_s rst_n 1k
cprst rst_n 0 1p
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {0.5 / 32e6 - 1e-9:.6g} {1 / 32e6:.6g})
rclk clk_s clk 50
cldone done 0 0.5p
vbw bw_s 0 0
rbw bw_s bw 1k
"""


def deck(c, case, folder):
    includes, calibration = cells(folder)
    includes += "".join(f".include {path}\n" for path in (
        loops.DRIVERS, kit.ROOT / "circuit" / "filter.spice", kit.ROOT / "circuit" / "replica.spice", calibration,
        kit.ROOT / "circuit" / "modilp.spice", loops.STIMULUS))
    return f"""MODILP mode change {case.name} at {c.name}
{kit.header(c)}.options method=gear reltol=1e-4
{includes}
xdut vdd 0 inp inn outp outn vcm iref refp refn thp thn clk rst_n pd bw
+ code4 code3 code2 code1 code0 done modilp

xsupply vdd iref supply_ramp ramp={RAMP:g}
xpins refp refn thp thn calibration_pins
xsource inp inn vcm signal_source amplitude=75m frequency=200k
xload outp outn output_load
{pins(case, c.vdd)}
.control
save {" ".join(SAVED)}
tran 2n {case.stop:.6g} 0 10n
wrdata modes.txt {" ".join(SAVED)}
.endc
.end
"""


def cells(folder):
    if not EXTRACTED.is_file():
        raise SystemExit(f"modes: no {EXTRACTED.relative_to(kit.ROOT)}; run make extracted")
    calibration = folder / "calibration.spice"
    calibration.write_text((kit.ROOT / "circuit" / "calibration.spice").read_text().replace("$ROOT", str(kit.ROOT)))
    paths = [EXTRACTED, kit.ROOT / "cells" / "bias.spice", kit.ROOT / "cells" / "strongarm.spice", loops.STDCELLS]
    return "".join(f".include {path}\n" for path in paths), calibration


def sleep_deck(c, folder, sleep=LONG_SLEEP):
    """The top bench, whose clock stops at the end of its tone window, with pd held high for `sleep`."""
    text = TOP.read_text()
    for old in (TOP_PD, TOP_STOP, TOP_PINS):
        if text.count(old) != 1:
            raise SystemExit(f"modes: benches/top.sp no longer holds {old!r}")
    fall = TONE_END + sleep
    text = text.replace(TOP_PD, f"vpd pd_s 0 pwl(0 0 21u 0 21.001u {{vdd}} {fall:.6g} {{vdd}} {fall + 1e-9:.6g} 0)")
    text = text.replace(TOP_STOP, f"tran 2n {fall + 6e-6:.6g} 0 10n")
    includes, calibration = cells(folder)
    text = text.replace("$ROOT/circuit/calibration.spice", str(calibration)).replace("$ROOT", str(kit.ROOT))
    title, rest = text.split("\n", 1)
    return f"{title}, {sleep * 1e6:g} us asleep at {c.name}\n{kit.header(c)}.options method=gear reltol=1e-4\n{includes}{rest}"


def long_sleep(corner_name):
    c = kit.corner(corner_name)
    folder = RUNS / f"long_sleep_{corner_name}"
    folder.mkdir(parents=True, exist_ok=True)
    begun = time.time()
    kit.ngspice(sleep_deck(c, folder), folder, "top", minutes=60)
    t, v = read_wrdata(folder / "top.txt", top_post.VECTORS)
    found, _, waking = top_post.figures(t, v, c.vdd)
    return found, waking, time.time() - begun


def judge(case, events, falls):
    """Failures of a run against its case, in words; empty when it behaved as expected."""
    rise, fall = case.pd
    problems = []
    late = [moment for moment, _ in events if moment > fall]
    early = [moment for moment, _ in events if moment < rise]
    if case.reset:
        if len(early) != 1 or len(late) != 1 or len(events) != 2:
            problems.append(f"done rose at {[round(m * 1e6, 3) for m, _ in events]} us, not once before pd and "
                            f"once after it falls")
        if not any(case.reset[0] <= moment <= case.reset[0] + 0.2e-6 for moment in falls):
            problems.append("done did not fall with the reset")
    elif early or len(late) != 1 or len(events) != 1:
        problems.append(f"done rose at {[round(m * 1e6, 3) for m, _ in events]} us, not once after pd falls")
    if late and late[0] < fall + WAIT:
        problems.append(f"the search after pd ended {(late[0] - fall) * 1e6:.3f} us after pd fell, "
                        f"sooner than the wait of {WAIT * 1e6:.2f} us")
    codes = {code for _, code in events}
    if len(codes) > 1:
        problems.append(f"the searches ended at different codes {sorted(codes)}")
    return problems


@dataclass
class Result:
    corner: str
    case: str
    events: list
    falls: list
    problems: list
    seconds: float


def run(corner_name, case_name):
    c = kit.corner(corner_name)
    case = CASES[case_name]
    folder = RUNS / f"{case_name}_{corner_name}"
    folder.mkdir(parents=True, exist_ok=True)
    begun = time.time()
    kit.ngspice(deck(c, case, folder), folder, "modes", minutes=40)
    t, waves = read_wrdata(folder / "modes.txt", SAVED)
    after = t >= RAMP
    bits = [waves[f"v(code{bit})"][after] for bit in range(4, -1, -1)]
    events, falls = done_events(t[after], bits, waves["v(done)"][after], c.vdd)
    return Result(corner_name, case_name, events, falls, judge(case, events, falls), time.time() - begun)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="pd_in_search:tt,reset_in_pd:tt,pd_from_power_up:tt,pd_in_search:fast",
                        help="CASE:CORNER pairs, or none")
    parser.add_argument("--long-sleep", default="tt", help="corners of the wake-up after a long power-down, or none")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    sleepers = [] if args.long_sleep == "none" else args.long_sleep.split(",")
    for corner_name in sleepers:
        kit.corner(corner_name)
    pairs = [] if args.runs == "none" else [item.split(":") for item in args.runs.split(",")]
    for case_name, corner_name in pairs:
        kit.corner(corner_name)
        if case_name not in CASES:
            raise SystemExit(f"modes: unknown case {case_name!r}; one of {', '.join(CASES)}")
    with ThreadPoolExecutor(max_workers=max(1, min(args.j, 4))) as pool:
        sleeping = [pool.submit(long_sleep, corner_name) for corner_name in sleepers]
        results = list(pool.map(lambda pair: run(pair[1], pair[0]), pairs))
        woken = [future.result() for future in sleeping]
    failed = 0
    for result in results:
        case = CASES[result.case]
        seen = ", ".join(f"done up at {moment * 1e6:.3f} us with code {code}" for moment, code in result.events)
        fallen = ", ".join(f"{moment * 1e6:.3f} us" for moment in result.falls)
        print(f"{result.case} at {result.corner}: pd {case.pd[0] * 1e6:g} to {case.pd[1] * 1e6:g} us"
              + (f", rst_n low {case.reset[0] * 1e6:g} to {case.reset[1] * 1e6:g} us" if case.reset else "")
              + f"; {seen or 'done never rose'}" + (f"; done down at {fallen}" if fallen else "")
              + f" ({result.seconds:.0f} s wall)")
        print(f"  expected: {case.expected}")
        print("  " + ("as expected" if not result.problems else "MISS: " + "; ".join(result.problems)))
        failed += bool(result.problems)
    for corner_name, (found, waking, seconds) in zip(sleepers, woken):
        print(f"long power-down at {corner_name}: {LONG_SLEEP * 1e6:g} us asleep; wake-up "
              f"{found['wake_us']:.3f} us (tone {found['wake_tone_us']:.3f}, common modes {found['wake_common_us']:.3f}, "
              f"last {waking}), code {found['code']}, held {found['code_held']} ({seconds:.0f} s wall)")
        failed += found["wake_us"] > 5 or found["code_held"] != 1
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        raise SystemExit(f"modes: {error}") from error
