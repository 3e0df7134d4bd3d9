# ------------------------------------------------------------------
# test_burst.py  burst timing on known waveforms
# ------------------------------------------------------------------

import numpy
import pytest

from measure.burst import analyse
from measure.waveform import MeasureError

ONE = 13e-3


def waveform(on_delay, on_tau, off_delay, off_tau, rest=10e-6):
    """BEN at 5 ns and 45 ns; exponential laser current after delays."""
    time = numpy.arange(0.0, 70e-9, 5e-12)
    enable = numpy.clip((time - 4.95e-9) / 0.1e-9, 0, 1) - numpy.clip((time - 44.95e-9) / 0.1e-9, 0, 1)
    enable = 1.8 * enable
    current = numpy.full_like(time, rest)
    start = 5e-9 + on_delay
    rising = (time >= start) & (time < 45e-9 + off_delay)
    scaled = (time[rising] - start) / on_tau
    current[rising] = ONE + (rest - ONE) * numpy.exp(-scaled)
    stop = 45e-9 + off_delay
    falling = time >= stop
    current[falling] = rest + (ONE - rest) * numpy.exp(-(time[falling] - stop) / off_tau)
    return time, enable, current


def test_exponential_edges_have_known_times():
    on, off, rest = analyse(*waveform(1e-9, 0.5e-9, 0.4e-9, 0.3e-9))
    assert on == pytest.approx(1e-9 + 0.5e-9 * numpy.log(10), abs=0.02e-9)
    assert off == pytest.approx(0.4e-9 + 0.3e-9 * numpy.log(1 / 0.9), abs=0.02e-9)
    assert rest == pytest.approx(10e-6, rel=1e-3)


def test_on_and_off_are_not_swapped():
    on, off, _ = analyse(*waveform(0.2e-9, 0.1e-9, 2e-9, 1e-9))
    assert on < 0.5e-9
    assert off > 2e-9


def test_off_current_is_taken_twenty_nanoseconds_after_ben():
    time, enable, current = waveform(1e-9, 0.5e-9, 0.4e-9, 0.3e-9)
    late = time >= 64.9e-9
    current[late] = 80e-6
    _, _, rest = analyse(time, enable, current)
    assert rest == pytest.approx(80e-6)


def test_overshoot_above_the_band_ends_the_on_time():
    time, enable, current = waveform(1e-9, 0.1e-9, 0.4e-9, 0.3e-9)
    current[(time >= 6.5e-9) & (time < 9e-9)] = 1.2 * ONE
    on, _, _ = analyse(time, enable, current)
    assert on == pytest.approx(4e-9, abs=0.01e-9)


def test_enable_that_never_falls_fails():
    time, enable, current = waveform(1e-9, 0.5e-9, 0.4e-9, 0.3e-9)
    enable[time > 40e-9] = 1.8
    with pytest.raises(MeasureError):
        analyse(time, enable, current)


def test_short_record_fails():
    time, enable, current = waveform(1e-9, 0.5e-9, 0.4e-9, 0.3e-9)
    keep = time < 60e-9
    with pytest.raises(MeasureError):
        analyse(time[keep], enable[keep], current[keep])


def test_current_that_never_turns_off_fails():
    time, enable, current = waveform(1e-9, 0.5e-9, 0.4e-9, 0.3e-9)
    current[time > 45e-9] = ONE
    with pytest.raises(MeasureError):
        analyse(time, enable, current)


# ------------------------------------------------------------------
# Device ratings
# ------------------------------------------------------------------

from measure.burst import (DECK, deck_with_probes, output_stage, rated_devices,  # noqa: E402
                           subcircuits, top_instances, worst_rating)

LIBRARY = """
.subckt inner IN OUT VSS
XM1 OUT IN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XK1 OUT IN  MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends inner
.subckt outer A B VDD VSS
XP1 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15 m=2
+ nf=1
XI1 B X VSS inner
.ends outer
"""


def test_flattening_maps_ports_and_names_inner_nets():
    top = top_instances("title\nXU a b vdd 0 outer\n", ["outer"])
    devices = {path: nets for path, _, nets in rated_devices(subcircuits(LIBRARY), top)}
    assert devices == {
        "xu.xp1": {"d": "a", "g": "b", "s": "vdd", "b": "vdd"},
        "xu.xi1.xm1": {"d": "xu.x", "g": "b", "s": "0", "b": "0"},
    }


def test_unknown_subcircuit_fails():
    top = top_instances("title\nXU a b vdd 0 outer\n", ["outer"])
    library = subcircuits(LIBRARY.replace("XI1 B X VSS inner", "XI1 B X VSS missing"))
    with pytest.raises(MeasureError):
        rated_devices(library, top)


def test_wrong_port_count_fails():
    top = top_instances("title\nXU a b 0 outer\n", ["outer"])
    with pytest.raises(MeasureError):
        rated_devices(subcircuits(LIBRARY), top)


def test_garbled_netlist_fails():
    with pytest.raises(MeasureError):
        subcircuits("+ continuation first\n.subckt a X\n.ends a\n")
    with pytest.raises(MeasureError):
        subcircuits(".subckt a X\nXM1 X X 0 0 sky130_fd_pr__nfet_01v8 w=1\n")


DEVICES = [
    ("xa", "sky130_fd_pr__nfet_01v8", {"d": "n1", "g": "n2", "s": "0", "b": "0"}),
    ("xb", "sky130_fd_pr__nfet_01v8", {"d": "n3", "g": "n2", "s": "0", "b": "0"}),
]


def levels():
    time = numpy.linspace(0, 70e-9, 701)
    return time, {
        "n1": numpy.where((time > 30e-9) & (time < 31e-9), 2.1, 1.0),
        "n2": numpy.full_like(time, 0.5),
        "n3": numpy.where((time > 40e-9) & (time < 41e-9), -1.2, 0.2),
    }


def test_rating_has_a_known_answer():
    time, voltages = levels()
    peak, device, first, second = worst_rating(time, voltages, DEVICES, 65e-9)
    assert peak == pytest.approx(2.1)
    assert (device, first, second) == ("xa", "0", "n1")


def test_rating_picks_the_worst_in_either_order():
    time, voltages = levels()
    voltages["n3"] = numpy.where((time > 40e-9) & (time < 41e-9), -2.3, 0.2)
    for order in (DEVICES, DEVICES[::-1]):
        peak, device, first, second = worst_rating(time, voltages, order, 65e-9)
        assert peak == pytest.approx(2.8)
        assert (device, first, second) == ("xb", "n2", "n3")


def test_rating_ignores_the_record_after_the_window():
    time, voltages = levels()
    voltages["n1"] = numpy.where(time > 66e-9, 5.0, 1.0)
    peak, device, _, _ = worst_rating(time, voltages, DEVICES, 65e-9)
    assert peak == pytest.approx(1.7)
    assert device == "xb"


def test_rating_with_a_missing_net_fails():
    time, voltages = levels()
    del voltages["n3"]
    with pytest.raises(MeasureError):
        worst_rating(time, voltages, DEVICES, 65e-9)


def test_rating_of_a_short_record_fails():
    time, voltages = levels()
    with pytest.raises(MeasureError):
        worst_rating(time, voltages, DEVICES, 75e-9)


def test_deck_without_probe_markers_fails():
    with pytest.raises(MeasureError):
        deck_with_probes("title\n.end\n", DEVICES)


def test_burst_deck_probes_every_rated_device():
    devices = output_stage()
    paths = {path for path, _, _ in devices}
    assert {"xb.xnf", "xc.xsp", "xc.xsn", "xp.xm2p", "xc.xu126.xm", "xc.xv14.xm"} <= paths
    # the bit gates are 5 V devices throughout
    assert not any(path.startswith(("xc.xg", "xc.xh")) for path in paths)
    assert DECK.read_text() == deck_with_probes(DECK.read_text(), devices)


def test_inner_nets_are_found_under_their_extracted_names():
    from measure.burst import columns
    header = ["time", "v(xc.a)", "v(xc.xg0_mid)", "v(xb.sink)"]
    found = columns(header, ["xc.a", "xc.xg0.mid", "xb.sink"])
    assert found == {"xc.a": "v(xc.a)", "xc.xg0.mid": "v(xc.xg0_mid)", "xb.sink": "v(xb.sink)"}


def test_schematic_name_is_preferred_when_both_are_present():
    from measure.burst import columns
    header = ["time", "v(xc.xg0.mid)", "v(xc.xg0_mid)"]
    assert columns(header, ["xc.xg0.mid"]) == {"xc.xg0.mid": "v(xc.xg0.mid)"}


def test_net_under_neither_name_fails():
    from measure.burst import columns
    with pytest.raises(MeasureError):
        columns(["time", "v(xc.a)"], ["xc.xg0.mid"])
