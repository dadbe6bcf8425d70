"""Wiring capacitance read from an extracted core."""
import pytest

from benches import core_wiring
from benches.core_wiring import WiringError

CORE = """* extracted
.subckt bagel_core rf if_p if_n g_p g_n tail vss
X0 if_p g_p tail vss sg13_lv_nmos w=5u l=0.13u
Cw0 tail vss 2e-15
Cw1 if_p tail 3f
Cw2 TAIL if_n 1.5e-15
Cw3 g_p if_p 4e-16
Cw4 g_p if_n 1e-16
Cw5 if_n g_n 0.3f
Cw6 g_n if_p 0.2f
.ends bagel_core
"""


def test_tail_wire_adds_every_capacitor_on_it():
    found = core_wiring.capacitors(CORE)
    assert core_wiring.on_net(found, "tail") == pytest.approx(6.5e-15)
    assert core_wiring.on_net(found, "if_n") == pytest.approx(1.5e-15 + 1e-16 + 0.3e-15)


def test_imbalance_takes_the_worse_pair_in_either_order():
    found = core_wiring.capacitors(CORE)
    # C(g_p, if_p) 0.4 against C(g_n, if_n) 0.3; C(g_p, if_n) 0.1 against C(g_n, if_p) 0.2
    assert core_wiring.coupling_imbalance(found) == pytest.approx(0.1e-15)
    larger = CORE.replace("Cw3 g_p if_p 4e-16", "Cw3 g_p if_p 9e-16")
    assert core_wiring.coupling_imbalance(core_wiring.capacitors(larger)) == pytest.approx(0.6e-15)
    crossed = CORE.replace("Cw4 g_p if_n 1e-16", "Cw4 g_p if_n 8e-16")
    assert core_wiring.coupling_imbalance(core_wiring.capacitors(crossed)) == pytest.approx(0.6e-15)


def test_a_mirror_image_has_no_imbalance():
    mirrored = CORE.replace("Cw5 if_n g_n 0.3f", "Cw5 if_n g_n 0.4f").replace("Cw6 g_n if_p 0.2f", "Cw6 g_n if_p 0.1f")
    assert core_wiring.coupling_imbalance(core_wiring.capacitors(mirrored)) == pytest.approx(0.0, abs=1e-21)


def test_values_take_their_suffix():
    assert core_wiring.value("15f") == pytest.approx(15e-15)
    assert core_wiring.value("1.2p") == pytest.approx(1.2e-12)
    assert core_wiring.value("2.5e-15") == pytest.approx(2.5e-15)
    assert core_wiring.value("3MEG") == pytest.approx(3e6)


@pytest.mark.parametrize("bad", ["abc", "", "1.2.3f"])
def test_garbled_value_fails(bad):
    with pytest.raises(WiringError):
        core_wiring.value(bad)


def test_netlist_without_the_core_fails():
    with pytest.raises(WiringError, match="bagel_core"):
        core_wiring.capacitors(CORE.replace("bagel_core", "other"))


def test_capacitor_without_value_fails():
    with pytest.raises(WiringError):
        core_wiring.capacitors(CORE.replace("Cw0 tail vss 2e-15", "Cw0 tail vss"))
