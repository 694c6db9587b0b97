# ----------------------------------------------------------------------------
# test_macro_measures.py       measures and rig of the standby and supply benches
# ----------------------------------------------------------------------------
import pytest

import gen_levels
import macro_gen
from spice_run import run

VDD = 0.8


def rail_deck(moved):
    """Every storage node at its checkerboard rail, but those in moved {(row, column, node): volts}."""
    lines = ["rail test", f".param vdd={VDD}",
             ".subckt fakecell vq=0 vqb=0", "vq q 0 {vq}", "vqb qb 0 {vqb}", ".ends fakecell",
             ".subckt fakearray"]
    for row in range(macro_gen.ROWS):
        for column in range(macro_gen.COLUMNS):
            one = macro_gen.checkerboard_bit(row, column)
            q = moved.get((row, column, "q"), VDD if one else 0)
            qb = moved.get((row, column, "qb"), 0 if one else VDD)
            lines.append(f"xcell_{row}_{column} fakecell vq={q} vqb={qb}")
    lines += [".ends fakearray", ".subckt fakecore", "xarray fakearray", ".ends fakecore", "xcore fakecore"]
    lines += macro_gen.rail_check(1e-9)
    lines += [".tran 0.1n 2n", ".end"]
    return "\n".join(lines) + "\n"


def test_nodes_at_their_rails_pass(tmp_path):
    values, _ = run(rail_deck({}), tmp_path)
    assert values["rail_misses"] == 0


def test_high_node_inside_the_window_passes(tmp_path):
    values, _ = run(rail_deck({(3, 5, "q"): VDD - 0.04}), tmp_path)
    assert values["rail_misses"] == 0


def test_nodes_outside_the_window_are_counted(tmp_path):
    # a cell holds a one where row + column is even
    values, _ = run(rail_deck({(0, 0, "q"): VDD - 0.06, (0, 1, "q"): 0.06, (15, 15, "qb"): 0.4}), tmp_path)
    assert values["rail_misses"] == 3


def test_swapped_state_is_counted(tmp_path):
    values, _ = run(rail_deck({(7, 3, "q"): 0.0, (7, 3, "qb"): VDD}), tmp_path)
    assert values["rail_misses"] == 2


# ----------------------------------------------------------------------------
# Group currents
# ----------------------------------------------------------------------------
def group_deck(currents_ua, missing=None):
    """Each group's source feeds a current sink of the given value."""
    lines = ["group test", f".param vdd={VDD}"]
    for group in macro_gen.GROUPS:
        if group == missing:
            continue
        lines.append(f"vgroup_{group} vdd_{group} 0 {{vdd}}")
        lines.append(f"i_{group} vdd_{group} 0 {currents_ua[group]}u")
    lines += macro_gen.group_currents(1e-9, 9e-9)
    lines += [".tran 0.1n 10n", ".end"]
    return "\n".join(lines) + "\n"


def test_each_group_reads_its_own_current(tmp_path):
    currents = {group: 0.1 * (number + 1) for number, group in enumerate(macro_gen.GROUPS)}
    values, _ = run(group_deck(currents), tmp_path)
    for group, current in currents.items():
        assert values[f"{group}_ua"] == pytest.approx(current, rel=1e-6), group


def test_total_is_the_sum_of_the_groups(tmp_path):
    currents = {group: 0.1 * (number + 1) for number, group in enumerate(macro_gen.GROUPS)}
    values, _ = run(group_deck(currents), tmp_path)
    assert values["supply_a"] == pytest.approx(-1e-6 * sum(currents.values()), rel=1e-6)


def test_groups_are_the_core_supplies_and_the_controller():
    assert macro_gen.GROUPS == list(gen_levels.SUPPLIES) + ["ctrl"]


def test_missing_ammeter_fails(tmp_path):
    currents = {group: 1.0 for group in macro_gen.GROUPS}
    values, log = run(group_deck(currents, missing="sense"), tmp_path)
    assert "sense_ua" not in values
    assert "array_ua" in values
    assert "error" in log.lower()


# ----------------------------------------------------------------------------
# Supply figure
# ----------------------------------------------------------------------------
def figure_deck(misses, errors):
    lines = ["figure test", f".param vdd={VDD}", "vvdd vdd 0 {vdd}", "isink vdd 0 3u",
             ".meas tran supply_a avg i(vvdd) from=1n to=9n",
             f".meas tran rail_misses param='{misses}'", f".meas tran errors param='{errors}'",
             macro_gen.supply_figure(), ".tran 0.1n 10n", ".end"]
    return "\n".join(lines) + "\n"


def test_supply_figure_is_the_current_into_the_macro(tmp_path):
    values, _ = run(figure_deck(0, 0), tmp_path)
    assert values["current_ua"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("misses,errors", [(0, 2), (1, 0)])
def test_supply_figure_fails_on_a_wrong_read_or_a_lost_cell(tmp_path, misses, errors):
    values, _ = run(figure_deck(misses, errors), tmp_path)
    assert values["current_ua"] == 1e6


# ----------------------------------------------------------------------------
# Rig against the macro top
# ----------------------------------------------------------------------------
def nets(lines, name):
    return next(line.split() for line in lines if line.startswith(name + " "))


def test_rig_connects_core_and_controller_as_the_top():
    rig = macro_gen.rig().splitlines()
    top = gen_levels.top()
    supplies = {f"vdd_{group}" for group in macro_gen.GROUPS}
    for name in ("xcore", "xcontroller"):
        ours, theirs = nets(rig, name), nets(top, name)
        assert len(ours) == len(theirs), name
        for mine, other in zip(ours, theirs):
            if other == "vdd":
                assert mine in supplies, name
            elif other == "vss":
                assert mine == "0", name
            else:
                assert mine == other, name


def test_every_core_supply_has_its_own_ammeter():
    rig = macro_gen.rig().splitlines()
    core = nets(rig, "xcore")
    assert [net for net in core if net.startswith("vdd_")] == list(gen_levels.SUPPLIES.values())
    assert nets(rig, "xcontroller")[-3] == "vdd_ctrl"
    for group in macro_gen.GROUPS:
        assert f"vgroup_{group} vdd_{group} 0 {{vdd}}" in rig


def test_no_node_joins_voltage_sources_alone():
    rig = macro_gen.rig().splitlines()
    sources = [line.split() for line in rig if line.startswith("v")]
    others = [line.split() for line in rig if line[:1] in ("x", "r", "c", "m")]
    for source in sources:
        for net in source[1:3]:
            if net != "0":
                assert any(net in line[1:] for line in others), net


def test_top_without_a_core_is_refused(monkeypatch):
    monkeypatch.setattr(gen_levels, "top", lambda: [".subckt sunretainsram", ".ends sunretainsram"])
    with pytest.raises(ValueError):
        macro_gen.rig()


def test_core_instance_with_a_missing_net_is_refused(monkeypatch):
    top = gen_levels.top()
    garbled = [line.replace(" vss sunretainsram_core", " sunretainsram_core") for line in top]
    monkeypatch.setattr(gen_levels, "top", lambda: garbled)
    with pytest.raises(ValueError):
        macro_gen.rig()
