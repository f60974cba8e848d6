from pathlib import Path

import pytest

from aglet import liberty

LIB = Path(__file__).resolve().parent.parent / "lib"
CORNERS = {"tt_025C_1v80": 1.8, "ss_100C_1v60": 1.6}


def cell(corner, name="aglet_tspcff_1"):
    path = LIB / f"aglet__{corner}.lib"
    if not path.is_file():
        pytest.fail(f"no committed Liberty {path}")
    library = liberty.read(path)
    found = liberty.cell_of(library, name)
    return found, liberty.tables(found)


def pin(group, name):
    return next(item for item in group.each("pin") if item.args == [name])


@pytest.mark.parametrize("corner", CORNERS)
def test_output_energy_grows_by_half_cv2_with_the_load(corner):
    # Between the lightest and heaviest load the supply gives the load C V2 on a rise and nothing on a fall,
    # and each event's figure has the load's C V2 / 2 taken out, so the slopes are +V2/2 and -V2/2 per pF.
    vdd = CORNERS[corner]
    _, tables = cell(corner)
    for edge, sign in (("rise", 1), ("fall", -1)):
        table = tables["Q", "internal_power", f"{edge}_power"]
        loads = table.index[1]
        for row in table.values:
            slope = (row[-1] - row[0]) / (loads[-1] - loads[0])
            assert slope == pytest.approx(sign * vdd ** 2 / 2, rel=0.1), f"{edge}: {slope:.4g} pJ/pF"


@pytest.mark.parametrize("corner", CORNERS)
def test_output_slew_at_max_capacitance_is_within_max_transition(corner):
    group, tables = cell(corner)
    output = pin(group, "Q")
    heaviest, limit = output.number("max_capacitance"), output.number("max_transition")
    for edge in ("rise", "fall"):
        table = tables["Q", "rising_edge", f"{edge}_transition"]
        assert table.index[1][-1] == pytest.approx(heaviest)
        assert max(row[-1] for row in table.values) <= limit


def test_slow_corner_is_slower():
    _, typical = cell("tt_025C_1v80")
    _, slow = cell("ss_100C_1v60")
    for edge in ("rise", "fall"):
        key = ("Q", "rising_edge", f"cell_{edge}")
        assert all(s > t for s_row, t_row in zip(slow[key].values, typical[key].values) for s, t in zip(s_row, t_row))


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_grows_with_load_and_clock_slew(corner):
    _, tables = cell(corner)
    for edge in ("rise", "fall"):
        values = tables["Q", "rising_edge", f"cell_{edge}"].values
        assert all(a < b for row in values for a, b in zip(row, row[1:]))
        assert all(a < b for column in zip(*values) for a, b in zip(column, column[1:]))


@pytest.mark.parametrize("corner", CORNERS)
def test_setup_and_hold_leave_a_positive_window(corner):
    # A negative window would mean a swapped sign, or setup and hold exchanged
    _, tables = cell(corner)
    for edge in ("rise", "fall"):
        setup = tables["D", "setup_rising", f"{edge}_constraint"].values
        hold = tables["D", "hold_rising", f"{edge}_constraint"].values
        assert all(s + h > 0 for s_row, h_row in zip(setup, hold) for s, h in zip(s_row, h_row))


@pytest.mark.parametrize("corner", CORNERS)
def test_clock_capacitance_is_near_four_gates(corner):
    # Four 0.42 by 0.15 um gates at about 8.5 fF/um2 give 2.1 fF before wiring and overlap
    group, _ = cell(corner)
    farads = pin(group, "CLK").number("capacitance") * 1e-12
    assert 2.1e-15 < farads < 2.1e-15 * 1.5
