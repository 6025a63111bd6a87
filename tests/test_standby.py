import pytest

from wootick.ngspice import BenchError
from wootick.standby import SUPPLIES, read_op, standby_deck, standby_power

VDD = 0.7


def printed(currents, nbias=1e-5, vbp=0.64, vring=0.02):
    lines = [f"i(vsupply_{block}) = {-current:.6e}" for block, current in currents.items()]
    lines += [f"v(xpll.xloop.nbias) = {nbias:.6e}", f"v(xpll.xloop.vbp) = {vbp:.6e}", f"v(xpll.xloop.vring) = {vring:.6e}"]
    return "\n".join(lines) + "\n"


def currents(total=20e-6):
    # unequal shares, so a block dropped or counted twice shows
    weights = range(1, len(SUPPLIES) + 1)
    return {block: total * weight / sum(weights) for block, weight in zip(SUPPLIES, weights)}


def test_power_is_the_sum_of_the_supplies():
    values = read_op(printed(currents(20e-6)), "deck")
    total, shares = standby_power(values, VDD)
    assert total == pytest.approx(20e-6 * VDD, rel=1e-6)
    assert shares[SUPPLIES[-1]] > shares[SUPPLIES[0]] > 0


def test_a_chain_left_running_fails():
    for nbias, vring in ((0.3, 0.02), (1e-5, 0.35)):
        values = read_op(printed(currents(), nbias=nbias, vring=vring), "deck")
        with pytest.raises(BenchError, match="not off"):
            standby_power(values, VDD)


def test_a_missing_or_garbled_value_fails():
    text = printed(currents())
    with pytest.raises(BenchError, match="0 values"):
        read_op(text.replace("v(xpll.xloop.vring)", "v(xpll.xloop.other)"), "deck")
    with pytest.raises(BenchError, match="garbled"):
        read_op(text.replace(f"v(xpll.xloop.vbp) = {0.64:.6e}", "v(xpll.xloop.vbp) = nan?"), "deck")
    with pytest.raises(BenchError, match="2 values"):
        read_op(text + text, "deck")


def test_deck_disables_the_bias_and_closes_the_bypass(tmp_path):
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "0.7"}
    text = standby_deck(env, tmp_path, "standby").read_text()
    assert "\nven en 0 0\n" in text
    assert "\nvfast fast 0 0.7\n" in text
    assert "\nop\n" in text


def test_the_whole_pll_is_asked_of_the_netlist_and_not_the_line_input(tmp_path):
    from wootick.osc import read_netlist
    from wootick.standby import CELLS
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in sorted(CELLS)))
    read_netlist(netlist, CELLS)
    assert "line_input" not in CELLS
    with pytest.raises(BenchError, match="lacks line_input"):
        read_netlist(netlist)
