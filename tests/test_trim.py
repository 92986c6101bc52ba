import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)
sys.path.insert(0, str(ROOT / "benches"))
import loops  # noqa: E402

VDD = 1.2
STEP = 2e-9
T = np.arange(0, 10.5e-6 + STEP / 2, STEP)
# window edges on the 2 ns grid, so that interpolation finds them exactly
FIRST_WINDOW = 7.156e-6
WINDOW_PITCH = 688e-9
WINDOW = 16 / 32e6
LOW = 17 / 32e6
DONE = 10.44e-6
STARTS_MV = [0.1, -0.2, 0.05, 0.0, 0.3]
CELLS = ["xga", "xgb", "xgc", "xgd", "xge", "xgq"]


def edge(when, width=1e-9):
    return np.clip((T - when) / width, 0, 1)


def calibration_waves(code=13, windows=5, done=True):
    int_rst = np.ones(T.size)
    differential = np.zeros(T.size)
    for index in range(windows):
        start = FIRST_WINDOW + index * WINDOW_PITCH
        int_rst -= edge(start, width=STEP) - edge(start + LOW, width=STEP)
        inside = (T >= start - 10e-9) & (T <= start + LOW)
        ramp = np.clip(T[inside] - start - 2e-9, 0, None)
        differential[inside] = STARTS_MV[index] * 1e-3 + 0.39 * ramp / WINDOW
    bits = [VDD * (16 >> bit & 1) + VDD * ((code >> bit & 1) - (16 >> bit & 1)) * edge(DONE) for bit in range(4, -1, -1)]
    return bits + [VDD * edge(DONE) * done, VDD * edge(1e-6), np.full(T.size, 0.45), np.full(T.size, 0.76),
                   np.full(T.size, 0.37), VDD * int_rst, 0.57 + differential / 2, 0.57 - differential / 2]


def wrdata(path, x, columns, complex=False):
    table = []
    for values in columns:
        table.append(x)
        if complex:
            table += [values.real, values.imag]
        else:
            table.append(values)
    np.savetxt(path, np.column_stack(table), fmt="%.9e")


def butterworth(f, fc=1e6):
    s = 1j * f / fc
    return 1 / ((s + 1) * (s * s + s + 1))


# share of the output noise power that the mock listing gives each group, in percent
WEIGHTS = {"followers": 10, "m2": 20, "x_sinks": 15, "level_shift": 5, "mirror_trim": 15, "pmos_cascodes": 2,
           "nmos_cascodes": 3, "output_sinks": 10, "cmfb": 5, "resistor": 4, "local_bias": 3, "clamp_damping": 5,
           "bias_block": 2, "rest": 1}
NOISE_POWER = 1e-8
# what the groups hold in the mock listing, outside the cells
OUTSIDE = {"bias_block": ["n.xbias.xn.nsg13_lv_nmos", "n.xbias.xp.nsg13_lv_pmos"],
           "rest": ["n.xc0a.xn0.nsg13_lv_nmos", "r.xfilter.xc1a.r1"]}


def noise_listing(skip=None, stranger=False):
    """A 'print all' of the integrated noise plot with known group shares. Each device line reads 30% above
    the sum of its sources, as ngspice's do, and every rppd has a body thermal source of 1 uV rms."""
    members = {group: list(names) for group, names in OUTSIDE.items()}
    for instance, (model, nets) in trim.cell_devices().items():
        if "cap" in model:
            continue
        inner = "nr1" if model in ("rppd", "rhigh") else f"n{model}"
        for cell in CELLS:
            members.setdefault(trim.noise_group(model, nets), []).append(f"n.xfilter.{cell}.{instance}.{inner}")
    if stranger:
        members["m2"].append("n.xfilter.xga.xm9.nsg13_lv_pmos")
    lines = [f"onoise_total = {NOISE_POWER ** 0.5:e}"]
    for group, names in members.items():
        for name in names:
            power = NOISE_POWER * WEIGHTS[group] / 100 / len(names)
            if name == skip:
                continue
            lines.append(f"onoise_total_{name} = {1.3 * power ** 0.5:e}")
            if name.endswith(".nr1"):
                lines += [f"onoise_total_{name}_body 1/f noise = 0.000000e+00",
                          f"onoise_total_{name}_body thermal noise = 1.000000e-06",
                          f"onoise_total_{name}_end 1 resistance thermal noise = {(power - 1e-12) ** 0.5:e}"]
            else:
                lines += [f"onoise_total_{name}_flicker = 0.000000e+00",
                          f"onoise_total_{name}_flicker = {(0.6 * power) ** 0.5:e}",
                          f"onoise_total_{name}_idid = {(0.4 * power) ** 0.5:e}"]
    return lines


def filter_log(operating=0.45, silent=None, total=None, skip=None, stranger=False, high=1e6):
    lines = [f"op_{name} = {operating if name == 'outp' else 0.45:e}"
             for name in ["v1p", "v1n", "v2p", "v2n", "outp", "outn", "vcm"]]
    noise = 100e-9 * np.sqrt(high - 10e3)
    lines.append(f"inoise_total = {total or noise:e}")
    silent_line = silent and f"onoise_total_n.xfilter.{silent[0]}.{silent[1]}.nr1_body thermal noise"
    lines += [line for line in noise_listing(skip, stranger) if not (silent and line.startswith(silent_line))]
    return "\n".join(lines) + "\n"


TONE_STEP = 5e-9
TONE_T = np.arange(0, 7.5e-6 + TONE_STEP / 2, TONE_STEP)


def tone_waves(gain=0.9, hd3_db=-50.0, present=True):
    """inp, inn, outp, outn of a 300 mVpp differential 400 kHz tone, the output with a known third harmonic."""
    phase = 2 * np.pi * 400e3 * TONE_T
    vin = 0.15 * np.sin(phase)
    vout = gain * vin + gain * 0.15 * 10 ** (hd3_db / 20) * np.sin(3 * phase)
    if not present:
        vout = np.zeros(TONE_T.size)
    return [0.5 + vin / 2, 0.5 - vin / 2, 0.5 + vout / 2, 0.5 - vout / 2]


# cut-offs of the mock responses by run name
CUTOFFS = {"filter": 1e6, "filter_limit": 1.02e6, "filter_2mhz": 2e6}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells" / "gm_cell.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    runs = {"calibration": calibration_waves(), "calibration_limit": calibration_waves(),
            "log": filter_log(), "log_2mhz": filter_log(high=2e6),
            "tone_2mhz": tone_waves(), "cutoffs": dict(CUTOFFS), "garbled": False, "decks": {}}

    def ngspice(deck, folder, name, minutes):
        (folder / f"{name}.sp").write_text(deck)
        runs["decks"][name] = deck
        if name.startswith("calibration"):
            if runs[name] is None:
                raise RuntimeError(f"ngspice failed in {name}.sp: Timestep too small")
            wrdata(folder / f"{name}.txt", T, runs[name])
            if runs["garbled"]:
                lines = (folder / f"{name}.txt").read_text().splitlines()
                lines[100] = lines[100].replace("e", "x", 1)
                (folder / f"{name}.txt").write_text("\n".join(lines))
            return ""
        if name == "tone_2mhz":
            if runs[name] is None:
                raise RuntimeError(f"ngspice failed in {name}.sp: Timestep too small")
            wrdata(folder / f"{name}.txt", TONE_T, runs[name])
            return ""
        f = np.logspace(3, np.log10(20e6), 431)
        wrdata(folder / f"{name}_ac.txt", f, [butterworth(f, runs["cutoffs"][name])], complex=True)
        if name not in ("filter", "filter_2mhz"):
            return filter_log()
        high = 2e6 if name == "filter_2mhz" else 1e6
        f = np.logspace(np.log10(trim.noise_start(high, 50)), np.log10(high), 101)
        wrdata(folder / f"{name}_noise.txt", f, [np.full(f.size, 100e-9)])
        return runs["log_2mhz" if name == "filter_2mhz" else "log"]

    monkeypatch.setattr(trim.kit, "ngspice", ngspice)
    return runs


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def test_figures(bench, capsys):
    assert trim.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["code"] == 13
    assert [found[f"window_start_mv_b{bit}"] for bit in range(4, -1, -1)] == pytest.approx(STARTS_MV, abs=0.002)
    # int_rst crosses half way 1 ns into its edge, and the ramp starts 2 ns after the edge
    ends = [value + 390 * (WINDOW - 1e-9) / WINDOW - 390 for value in STARTS_MV]
    assert [found[f"window_end_over_threshold_mv_b{bit}"] for bit in range(4, -1, -1)] == pytest.approx(ends, abs=0.01)
    assert found["fc_mhz"] == pytest.approx(1.000, abs=0.001)
    assert found["atten_4mhz_db"] == pytest.approx(36.12, abs=0.02)
    assert found["noise_uvrms"] == pytest.approx(99.50, abs=0.01)
    assert found["rppd_noise_pct"] == pytest.approx(100 * 6 * len(trim.rppd_instances()) * 1e-12 / 1e-8, abs=0.1)
    for group, weight in WEIGHTS.items():
        assert found[f"noise_share_{group}_pct"] == pytest.approx(weight, abs=0.006), group
    assert sorted(name for name in found if name.startswith("noise_share_")) == sorted(
        f"noise_share_{group}_pct" for group in trim.NOISE_GROUPS)

    # the limit run settles the same code, so the response at that code stands
    assert found["code_source_limit"] == 13
    assert found["fc_source_limit_mhz"] == found["fc_mhz"]
    assert "filter_limit" not in bench["decks"]
    assert re.search(r"(?m)^xpins refp refn thp thn calibration_pins reference_resistance=2000 "
                     r"threshold_resistance=1800$", bench["decks"]["calibration_limit"])
    assert re.search(r"(?m)^xpins refp refn thp thn calibration_pins reference_resistance=1000 "
                     r"threshold_resistance=1000$", bench["decks"]["calibration"])

    # 2 MHz mode at the calibrated code, with no calibration of its own
    assert found["code_2mhz"] == 13
    assert found["fc_2mhz_mhz"] == pytest.approx(2.000, abs=0.001)
    assert found["atten_8mhz_db"] == pytest.approx(36.12, abs=0.02)
    assert found["noise_2mhz_uvrms"] == pytest.approx(100e-3 * np.sqrt(1.99e6), abs=0.01)
    assert found["hd3_2mhz_dbc"] == pytest.approx(-50.0, abs=0.01)
    assert found["tone_gain_2mhz_db"] == pytest.approx(20 * np.log10(0.9), abs=0.001)
    assert found["mode_change_pct"] == pytest.approx(0.0, abs=0.01)
    assert (found["fc_to_2mhz_mhz"], found["fc_to_1mhz_mhz"]) == (found["fc_2mhz_mhz"], found["fc_mhz"])
    assert "calibration_2mhz" not in bench["decks"]
    high = re.compile(r"(?m)^xmodepins mode_pd mode_bw mode_pins bw_level=\{vdd\}$")
    for name in ["filter_2mhz", "tone_2mhz"]:
        assert high.search(bench["decks"][name]), name
    for name in ["calibration", "calibration_limit", "filter"]:
        assert re.search(r"(?m)^xmodepins mode_pd mode_bw mode_pins$", bench["decks"][name]), name
    assert re.search(r"(?m)^noise v\(outp, outn\) v\.xsource\.vin dec 100 \S+ 2e\+06 1$", bench["decks"]["filter_2mhz"])
    assert re.search(r"(?m)^noise v\(outp, outn\) v\.xsource\.vin dec 50 10000 1e\+06 1$", bench["decks"]["filter"])
    assert re.search(r"(?m)^xsource inp inn vcm signal_source amplitude=0.075 frequency=400000$",
                     bench["decks"]["tone_2mhz"])


@pytest.mark.parametrize("wide, narrow, error", [(2.1e6, 0.97e6, 5.0), (1.96e6, 1.04e6, 4.0)])
def test_mode_change_takes_the_worse_mode(bench, capsys, wide, narrow, error):
    bench["cutoffs"].update(filter_2mhz=wide, filter=narrow)
    assert trim.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["mode_change_pct"] == pytest.approx(error, abs=0.05)
    assert found["fc_to_2mhz_mhz"] == pytest.approx(wide / 1e6, abs=0.001)
    assert found["fc_to_1mhz_mhz"] == pytest.approx(narrow / 1e6, abs=0.001)


def test_source_limit_new_code(bench, capsys):
    bench["calibration_limit"] = calibration_waves(code=14)
    assert trim.main() == 0
    found = figures(capsys.readouterr().out)
    assert (found["code"], found["code_source_limit"]) == (13, 14)
    assert found["fc_mhz"] == pytest.approx(1.000, abs=0.001)
    assert found["fc_source_limit_mhz"] == pytest.approx(1.020, abs=0.001)
    levels = dict(re.findall(r"(?m)^vd(\d) d\d 0 (\S+)$", bench["decks"]["filter_limit"]))
    assert levels == {"4": "0", "3": "{vdd}", "2": "{vdd}", "1": "{vdd}", "0": "0"}
    assert "noise v(" not in bench["decks"]["filter_limit"]


@pytest.mark.parametrize("fault, message", [
    ("no done", "done never rises"),
    ("four windows", "int_rst falls 4 times"),
    ("garbled", "unparsed line"),
    ("crash", "Timestep too small"),
    ("latched", "filter node outp sits at 1.150 V"),
    ("silent", "without thermal noise in .noise: xgc.xr"),
    ("total", "disagrees with ngspice"),
    ("lost device", "the noise shares add up to 98.33% of the output noise power"),
    ("doubled listing", "onoise_total printed 2 times"),
    ("stranger", "noise listing names xfilter.xga.xm9.nsg13_lv_pmos, whose xm9 is no device"),
    ("limit crash", "calibration_limit.sp: Timestep too small"),
    ("tone crash", "tone_2mhz.sp: Timestep too small"),
    ("no tone", "no tone at 400000 Hz"),
    ("wide noise", "disagrees with ngspice"),
])
def test_failures(bench, capsys, fault, message):
    if fault == "no done":
        bench["calibration"] = calibration_waves(done=False)
    elif fault == "four windows":
        bench["calibration"] = calibration_waves(windows=4)
    elif fault == "crash":
        bench["calibration"] = None
    elif fault == "latched":
        bench["log"] = filter_log(operating=1.15)
    elif fault == "silent":
        bench["log"] = filter_log(silent=("xgc", "xr"))
    elif fault == "total":
        bench["log"] = filter_log(total=50e-6)
    elif fault == "garbled":
        bench["garbled"] = True
    elif fault == "lost device":
        # M2 of one side of one cell holds a twelfth of the 20% of M2
        bench["log"] = filter_log(skip="n.xfilter.xga.xm2p.nsg13_lv_pmos")
    elif fault == "doubled listing":
        bench["log"] = filter_log() + "\n".join(noise_listing()) + "\n"
    elif fault == "stranger":
        bench["log"] = filter_log(stranger=True)
    elif fault == "limit crash":
        bench["calibration_limit"] = None
    elif fault == "tone crash":
        bench["tone_2mhz"] = None
    elif fault == "no tone":
        bench["tone_2mhz"] = tone_waves(present=False)
    elif fault == "wide noise":
        # the 1 MHz band's total read against the 2 MHz band
        bench["log_2mhz"] = filter_log()
    assert trim.main() == 1
    output = capsys.readouterr()
    assert message in output.err
    assert "fc_mhz" not in output.out


def test_sources(bench, capsys, monkeypatch):
    bench["calibration_sources_2000_1800_1.0201"] = calibration_waves(code=14)
    bench["cutoffs"]["filter_sources_2000_1800_1.0201"] = 1.045e6
    monkeypatch.setattr(sys, "argv", ["trim.py", "sources", "2000", "1800", "1.0201"])
    assert trim.main() == 0
    found = figures(capsys.readouterr().out)
    assert (found["code"], found["fc_mhz"]) == (14, pytest.approx(1.045, abs=0.001))
    # 390 mV a window over a 390 mV threshold, less the 1 ns by which the ramp starts after int_rst's crossing
    assert found["first_window_over_threshold"] == pytest.approx((WINDOW - 1e-9) / WINDOW, abs=2e-5)
    assert re.search(r"(?m)^xpins refp refn thp thn calibration_pins reference_resistance=2000 "
                     r"threshold_resistance=1800 threshold_scale=1.0201$",
                     bench["decks"]["calibration_sources_2000_1800_1.0201"])
    levels = dict(re.findall(r"(?m)^vd(\d) d\d 0 (\S+)$", bench["decks"]["filter_sources_2000_1800_1.0201"]))
    assert levels == {"4": "0", "3": "{vdd}", "2": "{vdd}", "1": "{vdd}", "0": "0"}
    assert set(bench["decks"]) == {"calibration_sources_2000_1800_1.0201", "filter_sources_2000_1800_1.0201"}


@pytest.mark.parametrize("arguments", [["2000", "1800"], ["2k", "1800", "1.02"], [], ["2000", "1800", "1.02", "1"]])
def test_sources_arguments(bench, capsys, monkeypatch, arguments):
    monkeypatch.setattr(sys, "argv", ["trim.py", "sources", *arguments])
    assert trim.main() == 1
    assert "sources needs two resistances and a threshold scale" in capsys.readouterr().err
    assert not bench["decks"]


def test_sources_crash(bench, capsys, monkeypatch):
    bench["calibration_sources_1000_1000_0.98"] = None
    monkeypatch.setattr(sys, "argv", ["trim.py", "sources", "1000", "1000", "0.98"])
    assert trim.main() == 1
    output = capsys.readouterr()
    assert "Timestep too small" in output.err
    assert "fc_mhz" not in output.out


def test_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        trim.main()


def test_calibration_deck(tmp_path):
    deck = trim.calibration_deck(Path("/h.spice"), Path("/n.spice"), tmp_path)
    assert "$ROOT" not in deck
    for name in ["drivers", "replica", "calibration"]:
        assert re.search(rf"(?m)^\.include \S+/{name}\.spice$", deck)
    assert not any("$ROOT" in path.read_text() for path in tmp_path.glob("*.spice"))
    assert re.search(rf"(?m)^\.include {trim.STIMULUS}$", deck)
    assert re.search(r"(?m)^xsupply vdd iref supply_ramp ramp=1e-06$", deck)
    assert re.search(r"(?m)^xpins refp refn thp thn calibration_pins reference_resistance=1000 "
                     r"threshold_resistance=1000$", deck)
    assert re.search(r"(?m)^xlogic clk rst_n done logic_pins reset=1e-06$", deck)
    assert not re.search(r"(?m)^c\w* clk ", deck)
    logic = stimulus("logic_pins")
    assert "rclk clk_s clk 50" in logic
    assert not any(re.match(r"c\w* clk ", line) for line in logic)
    pins = stimulus("calibration_pins")
    assert "vref refp_s refn_s 125m" in pins
    assert "vth thp_s thn_s {0.3966*threshold_scale}" in pins


def stimulus(name):
    lines = loops.logical_lines(trim.STIMULUS.read_text())
    first, last = loops.subckt_span(lines, name)
    return lines[first + 1:last]


def test_filter_deck_code(tmp_path):
    deck = trim.filter_deck(Path("/h.spice"), Path("/n.spice"), tmp_path, 13, 0.45)
    levels = dict(re.findall(r"(?m)^vd(\d) d\d 0 (\S+)$", deck))
    assert levels == {"4": "0", "3": "{vdd}", "2": "{vdd}", "1": "0", "0": "{vdd}"}
    assert "v(xfilter.v1p)=0.4500" in deck
    assert re.search(r"(?m)^option sparse$", deck)
    assert re.search(r"(?m)^xsource inp inn vcm signal_source ac_magnitude=1$", deck)
    assert re.search(r"(?m)^noise v\(outp, outn\) v\.xsource\.vin ", deck)
    assert re.search(r"(?m)^xsupply vdd iref supply$", deck)


EXPECTED_GROUPS = {
    "followers": ["xm1p", "xm1n"], "m2": ["xm2p", "xm2n"], "x_sinks": ["xi1p", "xi1pc", "xi1nc"],
    "level_shift": ["xlsp", "xrlp", "xlsn", "xrln"],
    "mirror_trim": ["xm3p", "xm3n", "xbp4", "xbn0", "xwp4", "xwn2", "xyp0", "xyn3"],
    "pmos_cascodes": ["xcpp", "xcpn"], "nmos_cascodes": ["xcnp", "xcnn"],
    "output_sinks": ["xsfp", "xsfn", "xscp", "xscn", "xsp4", "xsn0", "xts2a", "xts1b", "xds0"],
    "cmfb": ["xct", "xca", "xcb", "xla", "xlb", "xrz", "xrsp", "xrsn"], "resistor": ["xr"],
    "local_bias": ["xrb", "xnbc", "xnb", "xnpc", "xnp", "xpb", "xpq", "xrpq", "xnqc", "xnq"],
    "clamp_damping": ["xlrp", "xllp", "xlcp", "xdrp", "xdrn"],
}


def test_noise_groups(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells" / "gm_cell.spice"))
    devices = trim.cell_devices()
    for group, instances in EXPECTED_GROUPS.items():
        for instance in instances:
            assert trim.noise_group(*devices[instance]) == group, instance
    # every transistor and resistor of the cell has a group of its own kind
    strays = [name for name, (model, _) in devices.items() if "cap" not in model
              and trim.noise_group(*devices[name]) == "rest"]
    assert strays == []


def test_noise_groups_follow_nets(tmp_path, monkeypatch):
    # an extracted cell renumbers its devices and swaps drain and source, but keeps the nets
    text = (ROOT / "cells" / "gm_cell.spice").read_text()
    lines = loops.logical_lines(text)
    renamed, names = [], {}
    for line in lines:
        tokens = line.split()
        if tokens[0].startswith("x") and not line.startswith("."):
            names[tokens[0]] = f"x{len(names) + 100}"
            tokens[0] = names[tokens[0]]
            if "nmos" in line or "pmos" in line:
                tokens[1], tokens[3] = tokens[3], tokens[1]
        renamed.append(" ".join(tokens))
    path = tmp_path / "gm_cell_extracted.spice"
    path.write_text("\n".join(renamed) + "\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells" / "gm_cell.spice"))
    schematic = trim.cell_devices()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    extracted = trim.cell_devices()
    assert len(extracted) == len(schematic)
    for old, new in names.items():
        assert trim.noise_group(*extracted[new]) == trim.noise_group(*schematic[old]), old
    group_of = trim.grouping(extracted)
    assert group_of(f"xfilter.xgd.{names['xm2n']}.nsg13_lv_pmos") == "m2"
    with pytest.raises(trim.MeasureError, match="whose xm2n is no device"):
        group_of("xfilter.xgd.xm2n.nsg13_lv_pmos")
    assert group_of("xbias.xn.nsg13_lv_nmos") == "bias_block"
    assert group_of("xc0a.xn0.nsg13_lv_nmos") == "rest"
    assert group_of("xfilter.xc1a.r1") == "rest"


TOGGLE_T = np.arange(0, 23e-6 + 2.5e-9, 5e-9)


def toggle_waves(wide_first=False, kicks=None, stuck=False):
    """Node voltages of a bw toggle run: common-mode kicks of known size decaying with 50 ns at each change,
    a 2 mV differential kick at the output decaying with 100 ns, and the plates 300 mV under their nodes
    in 2 MHz mode."""
    kicks = kicks or {"node1": (50e-3, 20e-3), "node2": (60e-3, 30e-3), "out": (40e-3, 80e-3)}
    rise, fall = trim.TOGGLE_EDGES
    after = [np.where(TOGGLE_T >= edge, np.exp(-np.clip(TOGGLE_T - edge, 0, None) / 50e-9), 0) for edge in (rise, fall)]
    slow = [np.where(TOGGLE_T >= edge, np.exp(-np.clip(TOGGLE_T - edge, 0, None) / 100e-9), 0) for edge in (rise, fall)]
    waves = {"v(vcm)": np.full(TOGGLE_T.size, 0.5)}
    for node, (plus, minus) in trim.TOGGLE_PAIRS.items():
        common = 0.5 + kicks[node][0] * after[0] + kicks[node][1] * after[1]
        differential = 2e-3 * (slow[0] + slow[1]) if node == "out" else 0
        waves[f"v({plus})"] = common + differential / 2
        waves[f"v({minus})"] = common - differential / 2
    wide = (TOGGLE_T >= rise) & (TOGGLE_T < fall)
    if wide_first:
        wide = ~wide
    waves["v(wide_n)"] = np.where(wide & ~np.full(TOGGLE_T.size, stuck), 0.0, VDD)
    waves["v(mode_bw)"] = VDD - waves["v(wide_n)"]
    for plate, node in trim.TOGGLE_PLATES.items():
        waves[f"v(xfilter.{plate})"] = waves[f"v({node})"] - np.where(wide, 0.3, 0)
    return waves


def test_toggled_from_1mhz():
    found = trim.toggled(TOGGLE_T, toggle_waves(), VDD, wide_first=False)
    assert found["first_to_2mhz_node2_common_mv"] == pytest.approx(60, abs=0.5)
    assert found["first_to_2mhz_node1_common_mv"] == pytest.approx(50, abs=0.5)
    assert found["second_to_1mhz_out_common_mv"] == pytest.approx(80, abs=0.5)
    assert found["first_to_2mhz_out_differential_mv"] == pytest.approx(2, abs=0.02)
    assert found["first_to_2mhz_node1_differential_mv"] == 0
    # the largest kick settles last: 50 ns times ln(60) at the first change, ln(80) at the second
    assert found["first_to_2mhz_settle_us"] == pytest.approx(50e-3 * np.log(60), abs=0.006)
    assert found["first_to_2mhz_slowest"] == "node2 common mode"
    assert found["second_to_1mhz_settle_us"] == pytest.approx(50e-3 * np.log(80), abs=0.006)
    assert found["second_to_1mhz_slowest"] == "out common mode"
    # the plates are read before the first change, in 1 MHz mode here
    assert found["plate_o1b_below_node_mv"] == pytest.approx(0, abs=0.01)


def test_toggled_from_2mhz():
    found = trim.toggled(TOGGLE_T, toggle_waves(wide_first=True), VDD, wide_first=True)
    assert "first_to_1mhz_settle_us" in found and "second_to_2mhz_settle_us" in found
    for plate in trim.TOGGLE_PLATES:
        assert found[f"plate_{plate}_below_node_mv"] == pytest.approx(300, abs=0.01)


def test_toggled_failures():
    with pytest.raises(trim.MeasureError, match="wide_n ends at 1.200 V after the first to 2mhz change"):
        trim.toggled(TOGGLE_T, toggle_waves(stuck=True), VDD, wide_first=False)
    # a kick that has not died out by the next change does not settle
    waves = toggle_waves()
    waves["v(outp)"] = waves["v(outp)"] + 5e-3 * (TOGGLE_T > trim.TOGGLE_EDGES[0]) * np.sin(TOGGLE_T * 2e6)
    with pytest.raises(trim.MeasureError, match="still moving"):
        trim.toggled(TOGGLE_T, waves, VDD, wide_first=False)


def test_noise_start():
    # the decade grid from the start lands on the band's top, and the 1 MHz sweep keeps its 10 kHz start
    assert trim.noise_start(1e6, 50) == pytest.approx(10e3, rel=1e-12)
    for high, per_decade in [(2e6, 50), (2e6, 100), (3.3e6, 50)]:
        start = trim.noise_start(high, per_decade)
        steps = per_decade * np.log10(high / start)
        assert steps == pytest.approx(round(steps), abs=1e-9)
        assert 10e3 / 10 ** (1 / per_decade) < start <= 10e3
