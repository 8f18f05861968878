# ------------------------------------------------------------------------------
# test_ibis.py             IBIS view reader, generator and committed file
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
import ibis  # noqa: E402
from model import ibis_view  # noqa: E402

CASE      = ROOT / "tests" / "cases" / "ibis_small.ibs"
COMMITTED = ROOT / "ami" / "wickfin_rx.ibs"

# ibis_small.ibs: linear GND clamp, typ / min / max
CASE_REST = {"typ": 0.10, "min": 0.12, "max": 0.08}
CASE_R    = {"typ": 50.0, "min": 60.0, "max": 40.0}
CASE_C    = {"typ": 200e-15, "min": 150e-15, "max": 250e-15}
CASE_PKG  = {"typ": (0.1, 1e-9, 0.5e-12), "min": (0.05, 0.5e-9, 0.4e-12), "max": (0.2, 2e-9, 0.6e-12)}


def garbled(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.ibs"
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["typ", "min", "max"])
def test_reader_picks_each_corner(corner):
    pin = ibis_view.read(CASE, corner)
    assert pin.corner == corner
    assert pin.c_comp == pytest.approx(CASE_C[corner], rel=1e-9, abs=0)
    assert pin.r_term == pytest.approx(CASE_R[corner], rel=0.01)
    assert pin.v_rest == pytest.approx(CASE_REST[corner], abs=1e-6)
    assert (pin.r_pkg, pin.l_pkg, pin.c_pkg) == pytest.approx(CASE_PKG[corner], rel=1e-9, abs=0)


def test_c_comp_corner_overrides_c_comp(tmp_path):
    # corner values in an order unlike the smallest-largest C_comp line
    path = garbled(tmp_path, "\n|                   typ      min      max\n[Voltage Range]",
                   "\n[C Comp Corner]\nC_comp  210fF  260fF  140fF\n\n[Voltage Range]")
    for corner, value in zip(ibis_view.CORNERS, (210e-15, 260e-15, 140e-15)):
        assert ibis_view.read(path, corner).c_comp == pytest.approx(value, rel=1e-9, abs=0)
    assert ibis_view.parse(path.read_text()).c_comp == pytest.approx((200e-15, 150e-15, 250e-15), rel=1e-9, abs=0)
    for line in ("C_comp  210fF  260fF", "C_comp_pullup  210fF  260fF  140fF", "C_comp  210fF  -260fF  140fF"):
        bad = garbled(tmp_path, "\n|                   typ      min      max\n[Voltage Range]",
                      f"\n[C Comp Corner]\n{line}\n\n[Voltage Range]")
        with pytest.raises(ibis_view.IbisError):
            ibis_view.read(bad, "typ")


def test_reader_sums_both_clamp_tables(tmp_path):
    # POWER current falls 20 mA over 3.8 V of supply less pin voltage, so it adds 20 mA / 3.8 V of slope
    path = garbled(tmp_path, "  -1.4       0           0           0\n   2.4       0           0           0",
                   "  -1.4       10mA        0           0\n   2.4       -10mA       0           0")
    pin = ibis_view.read(path, "typ")
    conductance = 1 / 50.0 + 0.020 / 3.8
    assert pin.r_term == pytest.approx(1 / conductance, rel=0.01)
    assert pin.v_rest == pytest.approx((0.1 / 50.0 - 0.010 + 0.020 / 3.8 * 2.4) / conductance, abs=1e-6)
    assert ibis_view.read(path, "min").r_term == pytest.approx(60.0, rel=0.01)


def test_zin_is_differential_with_package():
    pin = ibis_view.read(CASE, "typ")
    freq = np.array([1.0, 1e9, 6.25e9, 20e9])
    omega = 2j * np.pi * freq
    r_pkg, l_pkg, c_pkg = CASE_PKG["typ"]
    die = 1 / (1 / CASE_R["typ"] + omega * CASE_C["typ"])
    leg = 1 / (1 / (r_pkg + omega * l_pkg + die) + omega * c_pkg)
    assert pin.zin(freq) == pytest.approx(2 * leg, rel=1e-9)
    assert pin.zin(np.array([1.0]))[0].real == pytest.approx(2 * (CASE_R["typ"] + r_pkg), rel=1e-6)


def test_zin_without_package_is_twice_r_parallel_c():
    pin = ibis_view.Pin("typ", c_comp=210e-15, r_term=49.0, v_rest=0.1, r_pkg=0.0, l_pkg=0.0, c_pkg=0.0)
    freq = np.linspace(100e6, 20e9, 200)
    expected = 2 * 49.0 / (1 + 2j * np.pi * freq * 49.0 * 210e-15)
    assert pin.zin(freq) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("corner", ["nom", "TYP", "tt", ""])
def test_unknown_corner_fails(corner):
    with pytest.raises(ibis_view.IbisError):
        ibis_view.read(CASE, corner)


@pytest.mark.parametrize("old, new", [
    ("   0.6       10.0mA      8.0mA       13.0mA", "   0.6       10.0mA      8.0mA       13,0mA"),
    ("   0.6       10.0mA      8.0mA       13.0mA", "   0.6       10.0mA      8.0mA"),
    ("   0.6       10.0mA      8.0mA       13.0mA", "   0.6       NA          8.0mA       13.0mA"),
    ("   0.6       10.0mA      8.0mA       13.0mA", "   0.6       10.0mA      8.0mA       13.0mA  1mA"),
    ("   0.6       10.0mA      8.0mA       13.0mA", "   2.0       10.0mA      8.0mA       13.0mA"),
    ("   0.6       10.0mA      8.0mA       13.0mA", "   0.6       10.0e       8.0mA       13.0mA"),
    ("C_comp          200fF         150fF         250fF", ""),
    ("C_comp          200fF         150fF         250fF", "C_comp          200fF         150fF"),
    ("C_comp          200fF         150fF         250fF", "C_comp          -200fF        150fF         250fF"),
    ("[GND Clamp]", "[GND Clamps]"),
    ("[Voltage Range]     1.0      0.9      1.1", ""),
    ("[Package]", "[Packages]"),
    ("L_pkg           1nH        0.5nH      2nH\n", ""),
    ("Model_type      Input", "Model_type      Output"),
    ("Vinh = 0.125", "Vinh = 0.05"),
    ("rxn    rxn          small_rx", "rxn    rxn          other_rx"),
    ("[End]", "[End]\nrxp"),
    ("[End]", ""),
    ("[IBIS Ver]      7.2", "[IBIS Ver]      seven"),
    ("[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max\nrxp         rxn      0.05",
     "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max\nrxp         rxq      0.05"),
    ("[Algorithmic Model]\nExecutable Linux_gcc_64 small_rx.so small_rx.ami",
     "[Algorithmic Model]\nExecutable Linux_gcc_64 small_rx.so"),
])
def test_garbled_file_fails(tmp_path, old, new):
    with pytest.raises(ibis_view.IbisError):
        ibis_view.read(garbled(tmp_path, old, new), "typ")


def test_two_rest_voltages_fail(tmp_path):
    path = garbled(tmp_path, "   1.8       34.0mA      28.0mA      43.0mA", "   1.8       -1.0mA      28.0mA      43.0mA")
    with pytest.raises(ibis_view.IbisError, match="rest voltage"):
        ibis_view.read(path, "typ")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ibis_view.IbisError):
        ibis_view.read(tmp_path / "none.ibs")


# ------------------------------------------------------------------------------
# Pin against a measured input
# ------------------------------------------------------------------------------

GRID = np.arange(1, 501) * 100e6     # the receiver's grid


def r_parallel_c(resistance, capacitance, freq=GRID):
    """Differential zin of two legs of resistance in parallel with capacitance."""
    return 2 * resistance / (1 + 2j * np.pi * freq * resistance * capacitance)


def bare_pin(resistance=48.85, capacitance=210.84e-15):
    return ibis_view.Pin("typ", c_comp=capacitance, r_term=resistance, v_rest=0.027, r_pkg=0.0, l_pkg=0.0, c_pkg=0.0)


def test_load_of_r_parallel_c():
    load = ibis_view.load_of(GRID, r_parallel_c(48.85, 210.84e-15))
    omega = 2 * np.pi * GRID[0]
    assert load.capacitance == pytest.approx(210.84e-15, rel=1e-12, abs=0)
    assert load.resistance == pytest.approx(2 * 48.85 / (1 + (omega * 48.85 * 210.84e-15) ** 2), rel=1e-12)
    assert load.resistance == pytest.approx(97.70, rel=1e-3)


def test_load_capacitance_comes_from_the_band_alone():
    # 200 fF below 1 GHz, 220 fF inside the band, 300 fF above it
    capacitance = np.where(GRID < 1e9, 200e-15, np.where(GRID <= 6.25e9, 220e-15, 300e-15))
    zin = 2 / (1 / 50 + 2j * np.pi * GRID * capacitance)
    assert ibis_view.load_of(GRID, zin).capacitance == pytest.approx(220e-15, rel=1e-9, abs=0)


def test_pin_matches_its_own_zin():
    assert ibis_view.pin_difference_pct(bare_pin(), GRID, [r_parallel_c(48.85, 210.84e-15)]) < 1e-9
    case = ibis_view.read(CASE, "typ")
    assert ibis_view.pin_difference_pct(case, GRID, [case.zin(GRID)]) < 1e-9


@pytest.mark.parametrize("resistance, capacitance, expected", [
    (1.005, 1.0, 0.5), (1.0, 0.993, 100 * (1 / 0.993 - 1)), (1.003, 1.007, 100 * (1 / 1.007 - 1)),
    (0.98, 1.0, 100 * (1 / 0.98 - 1)), (1.0, 1.02, 100 * (1 / 1.02 - 1))])
def test_pin_difference_is_the_larger_of_resistance_and_capacitance(resistance, capacitance, expected):
    # a pin of 48.85 ohm and 210.84 fF per leg against a measured input changed by the given factors
    measured = r_parallel_c(48.85 * resistance, 210.84e-15 * capacitance)
    found = ibis_view.pin_difference_pct(bare_pin(), GRID, [measured])
    assert found == pytest.approx(abs(expected), rel=0.01)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_pin_difference_takes_the_worst_zin_in_any_order(order):
    zins = [r_parallel_c(48.85, 210.84e-15), r_parallel_c(48.85, 210.84e-15 / 1.02), r_parallel_c(48.85 / 1.004, 210.84e-15)]
    found = ibis_view.pin_difference_pct(bare_pin(), GRID, [zins[index] for index in order])
    assert found == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("resistance, capacitance", [(2.0, 1.0), (1.0, 2.0), (0.5, 1.0), (1.0, 0.5)])
def test_a_pin_twice_or_half_the_input_shows(resistance, capacitance):
    pin = bare_pin(48.85 * resistance, 210.84e-15 * capacitance)
    assert ibis_view.pin_difference_pct(pin, GRID, [r_parallel_c(48.85, 210.84e-15)]) > 45


@pytest.mark.parametrize("old, new", [("C_comp          200fF", "C_comp          400fF"),
                                      ("   0.6       10.0mA", "   0.6       20.0mA")])
def test_file_with_c_comp_or_clamp_twice_off_shows(tmp_path, old, new):
    # the case without its package, so that the pin is 50 ohm per leg in parallel with 200 fF
    text = CASE.read_text()
    for line in ("R_pkg           0.1        0.05       0.2", "L_pkg           1nH        0.5nH      2nH",
                 "C_pkg           0.5pF      0.4pF      0.6pF"):
        assert line in text
        text = text.replace(line, line.split()[0] + "  0  0  0")
    bare = tmp_path / "bare.ibs"
    bare.write_text(text)
    assert ibis_view.pin_difference_pct(ibis_view.read(bare, "typ"), GRID, [r_parallel_c(50, 200e-15)]) < 0.01
    assert old in text
    doubled = tmp_path / "doubled.ibs"
    doubled.write_text(text.replace(old, new, 1))
    assert ibis_view.pin_difference_pct(ibis_view.read(doubled, "typ"), GRID, [r_parallel_c(50, 200e-15)]) > 40


@pytest.mark.parametrize("freq, zins", [
    (GRID, []),
    (GRID, [r_parallel_c(50, 200e-15)[:-1]]),
    (GRID, [np.where(GRID == GRID[7], np.nan, r_parallel_c(50, 200e-15))]),
    (GRID, [np.zeros(GRID.size, complex)]),
    (GRID, [-r_parallel_c(50, 200e-15)]),
    (GRID, [np.conj(r_parallel_c(50, 200e-15))]),
    (GRID[::-1], [r_parallel_c(50, 200e-15, GRID[::-1])]),
    (GRID[:5], [r_parallel_c(50, 200e-15, GRID[:5])]),
])
def test_pin_difference_of_a_garbled_zin_fails(freq, zins):
    with pytest.raises(ibis_view.IbisError):
        ibis_view.pin_difference_pct(bare_pin(), freq, zins)


# ------------------------------------------------------------------------------
# Generator functions
# ------------------------------------------------------------------------------

FREQ = np.linspace(ibis.F_START, ibis.F_STOP, ibis.AC_POINTS)


def source_current(y11, voltage=0.3):
    """ngspice's i(vpin) for a source driving y11 at voltage: the current runs from + through the source."""
    return {"v(rxp)": np.full(FREQ.size, voltage, complex), "i(vpin)": -y11 * voltage}


@pytest.mark.parametrize("resistance, capacitance", [(50.0, 210e-15), (80.0, 120e-15)])
def test_c_comp_of_r_parallel_c(resistance, capacitance):
    y11 = ibis.admittance(source_current(1 / resistance + 2j * np.pi * FREQ * capacitance), "rxp")
    fitted, spread = ibis.c_comp_fit(FREQ, y11)
    assert fitted == pytest.approx(capacitance, rel=1e-6, abs=0)
    assert spread < 1e-6
    assert ibis.low_frequency_resistance(FREQ, y11) == pytest.approx(resistance, rel=1e-9)


def test_c_comp_of_a_reversed_current_fails():
    vectors = source_current(1 / 50 + 2j * np.pi * FREQ * 210e-15)
    vectors["i(vpin)"] = -vectors["i(vpin)"]
    with pytest.raises(ibis.IbisBenchError):
        ibis.c_comp_fit(FREQ, ibis.admittance(vectors, "rxp"))


def test_c_comp_fit_uses_the_band_and_reports_its_spread():
    # 200 fF below 1 GHz, 220 fF inside the band, 300 fF above it
    capacitance = np.where(FREQ < 1e9, 200e-15, np.where(FREQ <= 6.25e9, 220e-15, 300e-15))
    fitted, spread = ibis.c_comp_fit(FREQ, 1 / 50 + 2j * np.pi * FREQ * capacitance)
    assert fitted == pytest.approx(220e-15, rel=1e-9, abs=0)
    assert spread == pytest.approx(0, abs=1e-9)
    ramp = 210e-15 * (1 + 0.1 * (FREQ - 1e9) / 5.25e9)
    assert ibis.c_comp_fit(FREQ, 2j * np.pi * FREQ * ramp)[1] == pytest.approx(10 / 1.06, rel=0.05)


def test_c_comp_fit_needs_the_band():
    with pytest.raises(ibis.IbisBenchError):
        ibis.c_comp_fit(np.array([100e6, 200e6]), np.array([0.02 + 1e-4j, 0.02 + 2e-4j]))


def test_sweep_rest_and_pin_current_sign():
    voltage = np.linspace(-0.7, 1.4, 601)
    vectors = {"i(vpin)": -(voltage - 0.11) / 49.0}
    rest, resistance = ibis.sweep_rest(voltage, ibis.pin_current(vectors))
    assert rest == pytest.approx(0.11, abs=1e-9)
    assert resistance == pytest.approx(49.0, rel=1e-9)
    with pytest.raises(ibis.IbisBenchError):
        ibis.sweep_rest(voltage, -ibis.pin_current(vectors))


def diode_curve(voltage, supply):
    """A termination to ground with a clamp above the supply and one below ground."""
    return ((voltage - 0.1) / 50 + 0.05 * np.maximum(voltage - supply - 0.2, 0) ** 2
            - 0.08 * np.maximum(-voltage - 0.3, 0) ** 2)


@pytest.mark.parametrize("supply_values", [(0.700, 0.665, 0.735), (0.735, 0.700, 0.665)])
def test_clamp_split_sums_back_to_the_sweep(supply_values):
    low, high = -max(supply_values), 2 * max(supply_values)
    voltage = np.linspace(low, high, 601)
    sweeps = [ibis.Sweep("x", FREQ, FREQ, FREQ, voltage, diode_curve(voltage, supply), None, 0.1, 0.0)
              for supply in supply_values]
    gnd, power = ibis.clamp_tables(sweeps, supply_values)
    assert gnd.voltage.size <= ibis_view.MAX_ROWS and power.voltage.size <= ibis_view.MAX_ROWS
    for column, supply in zip(ibis_view.CORNERS, supply_values):
        measured = diode_curve(voltage, supply)

        # summed tables give the sweep back once
        error = ibis.clamp_error(gnd, power, supply, column, voltage, measured)
        assert error < 2e-3 * np.max(np.abs(measured))
        pin = supply - power.voltage[power.voltage <= 0]
        total = ibis_view.clamp_total(gnd, power, supply, column, pin)
        assert total == pytest.approx(np.interp(pin, voltage, measured), abs=1e-12)

        # POWER is zero up to the supply and GND is straight above it
        gnd_voltage, gnd_current = gnd.column(column)
        power_voltage, power_current = power.column(column)
        assert np.all(power_current[power_voltage >= 0] == 0)
        above = gnd_voltage >= supply
        slopes = np.diff(gnd_current[above]) / np.diff(gnd_voltage[above])
        assert slopes == pytest.approx(np.full(slopes.size, slopes[0]), rel=1e-6, abs=0)
        assert ibis_view.clamp_span(gnd, power, supply, column)[0] <= -supply
        assert ibis_view.clamp_span(gnd, power, supply, column)[1] >= 2 * supply


def test_clamp_split_needs_the_whole_sweep():
    voltage = np.linspace(-0.5, 1.4, 401)
    with pytest.raises(ibis.IbisBenchError):
        gnd_grid, power_grid = ibis.clamp_grids([0.7])
        ibis.split_clamps(voltage, diode_curve(voltage, 0.7), 0.7, gnd_grid, power_grid)


def test_deck_swaps_the_pins():
    deck = ibis.pin_deck(swept="rxn")
    assert "rpin  pin_src  rxn  1e12" in deck and "crest  rxp  0  100n" in deck
    assert "dc vpin -0.735 1.47 0.003675" in deck
    assert "dc vpin" not in ibis.pin_deck(dc=False)
    with pytest.raises(KeyError):
        ibis.pin_deck(swept="inp")


# ------------------------------------------------------------------------------
# Committed file
# ------------------------------------------------------------------------------

def test_committed_file_is_the_writer_output():
    text = COMMITTED.read_text()
    assert "Generated by benches/ibis.py" in text
    assert ibis.render(ibis.View.of(ibis_view.parse(text, str(COMMITTED)))) == text


def test_hand_edits_of_the_fixed_text_show():
    text = COMMITTED.read_text()
    for old, new in [("gain of", "gain  of"), ("[Manufacturer]  Wickfin", "[Manufacturer]  wickfin"),
                     ("Vinl = ", "Vinl =  ")]:
        edited = text.replace(old, new, 1)
        assert edited != text
        assert ibis.render(ibis.View.of(ibis_view.parse(edited))) != edited


def test_committed_clamp_split_holds():
    parsed = ibis_view.parse(COMMITTED.read_text())
    for corner, supply in zip(ibis_view.CORNERS, parsed.voltage_range):
        gnd_voltage, gnd_current = parsed.gnd_clamp.column(corner)
        power_voltage, power_current = parsed.power_clamp.column(corner)
        assert np.all(power_current[power_voltage >= 0] == 0)
        above = gnd_voltage >= supply
        slopes = np.diff(gnd_current[above]) / np.diff(gnd_voltage[above])
        assert slopes == pytest.approx(np.full(slopes.size, slopes[0]), rel=1e-4, abs=0)
        low, high = ibis_view.clamp_span(parsed.gnd_clamp, parsed.power_clamp, supply, corner)
        assert low <= -supply and high >= 2 * supply


def test_committed_file_figures_are_in_range():
    for corner in ibis_view.CORNERS:
        pin = ibis_view.read(COMMITTED, corner)
        assert 150e-15 < pin.c_comp < 300e-15
        assert 30 < pin.r_term < 80
        assert 0 < pin.v_rest < 0.35
        assert (pin.r_pkg, pin.l_pkg, pin.c_pkg) == (0, 0, 0)
    parsed = ibis_view.parse(COMMITTED.read_text())
    assert parsed.c_comp[1] == min(parsed.c_comp) and parsed.c_comp[2] == max(parsed.c_comp)
    assert parsed.c_comp_corner[0] == parsed.c_comp[0]
    assert sorted(parsed.c_comp_corner) == sorted(parsed.c_comp)
    for corner, value in zip(ibis_view.CORNERS, parsed.c_comp_corner):
        assert ibis_view.read(COMMITTED, corner).c_comp == value
    typ = ibis_view.read(COMMITTED, "typ")
    assert (parsed.vinl + parsed.vinh) / 2 == pytest.approx(typ.v_rest, abs=1e-4)


@pytest.mark.parametrize("path, r_term", [(COMMITTED, None), (CASE, 50.0)])
def test_pyibisami_reads_the_file(path, r_term):
    from pyibisami.ibis.parser import parse_ibis_file
    message, found = parse_ibis_file(path.read_text())
    assert message == "Success!"
    assert found["warnings"] == []
    parsed = ibis_view.parse(path.read_text())
    model = found["models"][parsed.model]
    assert model.ccomp == pytest.approx(list(parsed.c_comp), rel=1e-9, abs=0)
    assert model.zin == pytest.approx(r_term or ibis_view.read(path, "typ").r_term, rel=0.01)
    executable = model.ami_executables[0]
    assert (executable.os, executable.bits) == ("linux", "64")
    assert (executable.dll, executable.ami) == parsed.executables[0][2:]
    if path == COMMITTED:
        assert (executable.dll, executable.ami) == ("wickfin_rx_x86_64.so", "wickfin_rx.ami")
        assert set(found["components"]["wickfin"].pins) == {"rxp(rxp)", "rxn(rxn)"}
