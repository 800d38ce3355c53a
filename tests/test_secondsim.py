"""Tests of the second simulations' helpers (tests/secondsim.py): reading, judging, failing."""
import pytest

import secondsim

RUN = """
  Measurements for Transient Analysis

rise_a1lo           =  7.466797e-11 targ=  2.901680e-10 trig=  2.155000e-10
rise_a1hi           =  7.205647e-11 targ=  2.875565e-10 trig=  2.155000e-10
"""


def test_measures_read():
    got = secondsim.measures(RUN, ["rise_a1lo", "rise_a1hi"])
    assert got == {"rise_a1lo": pytest.approx(7.466797e-11),
                   "rise_a1hi": pytest.approx(7.205647e-11)}


def test_missing_measure_fails():
    with pytest.raises(AssertionError, match="measures missing: fall_a1lo"):
        secondsim.measures(RUN, ["rise_a1lo", "fall_a1lo"])


def test_failed_measure_fails():
    with pytest.raises(AssertionError, match="measure fall_a1lo failed"):
        secondsim.measures(RUN + "fall_a1lo           =  failed\n", ["rise_a1lo", "fall_a1lo"])


def test_aborted_run_fails():
    text = RUN + "doAnalyses: TRAN:  Timestep too small; time = 6.47e-09\n"
    with pytest.raises(AssertionError, match="Timestep too small"):
        secondsim.measures(text, ["rise_a1lo"])


def test_slowest_side_state_in_both_orders():
    assert secondsim.slowest({"a1lo": 2.0, "a1hi": 1.0}) == 2.0
    assert secondsim.slowest({"a1lo": 1.0, "a1hi": 2.0}) == 2.0
    with pytest.raises(AssertionError, match="no side state"):
        secondsim.slowest({})


@pytest.mark.parametrize("got,ok", [(1.0199, True), (1.0201, False), (0.9801, True),
                                    (0.9799, False)])
def test_agree_just_inside_and_past_2pct(got, ok):
    if ok:
        secondsim.agree(got, 1.0, 0.02, "x")
    else:
        with pytest.raises(AssertionError, match="allowed 2%"):
            secondsim.agree(got, 1.0, 0.02, "x")


def test_agree_refuses_zero():
    with pytest.raises(AssertionError, match="not a delay"):
        secondsim.agree(0.0, 1.0, 0.1, "x")


def test_swapped_edges_fail_in_both_orders():
    # the table's rise faster than its fall, then slower
    secondsim.own_edges(75e-12, 99e-12, 78e-12, 97e-12)
    with pytest.raises(AssertionError, match="rise"):
        secondsim.own_edges(99e-12, 75e-12, 78e-12, 97e-12)
    secondsim.own_edges(97e-12, 78e-12, 99e-12, 75e-12)
    with pytest.raises(AssertionError, match="rise"):
        secondsim.own_edges(78e-12, 97e-12, 99e-12, 75e-12)


@pytest.mark.parametrize("value,ok", [(0.381, True), (0.379, False), (0.759, True),
                                      (0.761, False)])
def test_band_just_inside_and_past_each_limit(value, ok):
    if ok:
        secondsim.in_band(value, 0.38, 0.76, "x")
    else:
        with pytest.raises(AssertionError, match="outside"):
            secondsim.in_band(value, 0.38, 0.76, "x")


def test_deck_params_read_and_garbled():
    assert secondsim.deck_params(".param vdd=1.2 slew=0.174n load=39f\n.param r={slew/0.6}") == {
        "vdd": 1.2, "slew": pytest.approx(0.174e-9), "load": pytest.approx(39e-15)}
    with pytest.raises(ValueError, match="not a SPICE number"):
        secondsim.deck_params(".param slew=fast")


def test_deck_without_kit_models_line_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n.include x.spice\n.end\n")
    with pytest.raises(AssertionError, match="cornerMOSlv.lib"):
        secondsim.prepare(str(deck), str(tmp_path / "run"), {"x.spice": str(deck)})


def test_missing_netlist_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n.lib cornerMOSlv.lib mos_tt\n.include x.spice\n.end\n")
    with pytest.raises(AssertionError, match="netlist missing"):
        secondsim.prepare(str(deck), str(tmp_path / "run"), {"x.spice": str(tmp_path / "no.spice")})


def test_garbled_device_line_fails():
    with pytest.raises(ValueError, match="not understood"):
        secondsim.gate_devices("X1 n1 A0 VSS sg13_lv_nmos w=0.74u l=0.13u\n", "A0")
    with pytest.raises(ValueError, match="no l"):
        secondsim.gate_devices("X1 n1 A0 VSS VSS sg13_lv_nmos w=0.74u\n", "A0")


def test_no_device_on_the_pin_fails():
    with pytest.raises(ValueError, match="no device has its gate on A0"):
        secondsim.gate_capacitance("X1 A0 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", "A0")


def test_garbled_capacitor_line_fails():
    with pytest.raises(ValueError, match="capacitor line"):
        secondsim.wiring_cap("Cw0 A0 VSS\n", "A0")


def test_wiring_counts_both_ends():
    total, count = secondsim.wiring_cap("Cw0 A0 VSS 1f\nCw1 S A0 2e-15\nCw2 S VSS 4f\n", "A0")
    assert (total, count) == (pytest.approx(3e-15), 2)


def test_model_expressions():
    assert secondsim.evaluate("2.9423e-08 -((1-pre_layout)*9e-09 )", {"pre_layout": 0.0}) == \
        pytest.approx(2.0423e-08)
    with pytest.raises(ValueError, match="pre_layout has no value"):
        secondsim.evaluate("2.9423e-08 -((1-pre_layout)*9e-09 )", {})
    with pytest.raises(ValueError, match="not a plain expression"):
        secondsim.evaluate("ng<3 ? 4e-08 : 0", {"ng": 1.0})


def test_unknown_model_card_fails():
    with pytest.raises(ValueError, match="model card nokit_nmos not found"):
        secondsim.model_card(".model sg13g2_lv_nmos_psp psp103va type = +1\n", "nokit_nmos")
