"""The sizing model against ngspice at one point each."""

import numpy
import pytest

from pickup.sizing import cell, devices, spice

# a 5 uA load at 2 MHz, shared by four cells of two packets each
PACKET = 5e-6 / (2e6 * 8)
# the start from rest of one cell of four sharing 50 pF and 5 uA
REST_CORNER = "ss_-20"
REST_SHARE = 50e-12 / 4
REST_LOAD = 5e-6 / 4
REST_PERIODS = 6


def test_review_item_1_no_width_delivers_the_packet():
    widths = numpy.geomspace(5, 160, 11)
    delivered, end = cell.transfer("ss_-20", "pfet_01v8_l0p35", widths, 0.63e-12, 1.6, 0.95, 0.45, 250e-9)
    # seen: 0.155 pC at 5 um rising to 0.267 pC at 160 um, the node stopping 0.23 V or more above VOUT
    assert numpy.all(numpy.diff(delivered) > 0)
    assert delivered[0] > 0
    assert delivered[-1] <= 0.9 * PACKET
    assert numpy.all(end > 0.95 + 0.2)


@pytest.mark.simulator
def test_review_item_1_packet_agrees_with_ngspice_at_20_um():
    delivered, end = cell.transfer("ss_-20", "pfet_01v8_l0p35", 20, 0.63e-12, 1.6, 0.95, 0.45, 250e-9)
    found = spice.transfer("ss_-20", "pfet_01v8", 20, 0.35, 0.63e-12, 1.6, 0.95, 0.45, 250e-9)
    # seen: model 0.200 pC ending at 1.2822 V, ngspice 0.2095 pC ending at 1.2824 V; ngspice's charge also
    # holds what the switch's own capacitance gives up
    assert float(delivered) == pytest.approx(found["charge"], rel=0.1, abs=0)
    assert float(end) == pytest.approx(found["end"], abs=0.01)


@pytest.mark.simulator
def test_review_item_11_lvt_switch_at_0p81_volts_leaks_back():
    leak = cell.reverse("ff_85", "pfet_01v8_lvt_l0p5_w1", 1, 0.81, 0.45, 1.0, 1.0)
    found = spice.reverse("ff_85", "pfet_01v8_lvt", 1, 0.5, 0.81, 0.45, 1.0, 1.0)
    # seen: model 0.460 uA/um, ngspice 0.463 uA/um
    assert 0.40e-6 < leak < 0.52e-6
    assert leak == pytest.approx(found, rel=0.05, abs=0)


def test_review_item_11_standard_switch_delivers_and_stays_off():
    off = cell.reverse("ff_85", "pfet_01v8_l0p35_w1", 1, 1.0, 0.45, 1.0, 1.0)
    # the well selector puts the body on the node, the higher side, while it delivers
    on = cell.reverse("ss_-20", "pfet_01v8_l0p35_w1", 1, 0.95 - 1.35, 1.05, 0.95, 1.05)
    # seen: 0.47 pA/um back from VOUT when off, 7.1 uA/um into VOUT when on
    assert 0 < off < 1e-12
    assert on < -1e-6


@pytest.mark.simulator
def test_recharge_half_cycle_agrees_with_ngspice():
    duration = 250e-9
    returned = cell.reverse("ff_85", "pfet_01v8_lvt_l0p5", 20, 0.81, 0.45, 1.0, 1.0) * duration
    found = spice.recharge("ff_85", "pfet_01v8_lvt", 20, 0.5, 0.81, 0.45, 1.0, duration)
    # seen: model 1.528 pC from 2 um fingers, ngspice 1.444 pC from ten fingers, whose threshold the kit
    # scales with the whole width
    assert returned == pytest.approx(found, rel=0.1, abs=0)


def per_um(part, name):
    return devices.load(part).capacitance(name, REST_CORNER)


def gate_average(part):
    return (per_um(part, "gate_on") + per_um(part, "gate_off")) / 2


def rest_cell(gating):
    """The model's cell for the rectifier deck's defaults on ideal phases."""
    values = spice.settings({"gating": gating}, 1)
    input_part = values["input_device"] + "_l0p35"
    output_part = values["output_device"] + "_l0p35"
    input_width, output_width = values["input_width"], values["output_width"]
    # the deck's well selectors are single 1 um devices of the output switch's model
    node = (values["cx"] + input_width * per_um(input_part, "drain") + output_width * per_um(output_part, "drain")
            + 2 * per_um(output_part + "_w1", "drain"))
    if gating == "cross":
        # the other side's input switch has its gate on this node
        node += input_width * gate_average(input_part)
    input_gate = (input_width * gate_average(input_part)
                  + gate_average("nfet_01v8_lvt_l0p35") + per_um("nfet_01v8_lvt_l0p35", "drain"))
    output_gate = (output_width * gate_average(output_part)
                   + gate_average("pfet_01v8_lvt_l0p35") + per_um("pfet_01v8_lvt_l0p35", "drain"))
    flying = values["cf"]
    return cell.Cell(flying=lambda volts: flying + 0 * volts, node=node, input_device=input_part,
                     input_width=input_width, output_device=output_part, output_width=output_width,
                     gating=gating, input_ratio=values["cgi"] / (values["cgi"] + input_gate),
                     output_ratio=values["cgo"] / (values["cgo"] + output_gate), frequency=values["f"],
                     edge=values["edge"], high=values["high"] / values["vin"], low=values["low"] / values["vin"])


@pytest.fixture(scope="module")
def from_rest():
    """The lowest flying node from rest, (model, ngspice), one pair of runs a gating."""
    found = {}

    def lowest(gating):
        if gating not in found:
            vin = spice.DEFAULTS["vin"]
            run = cell.simulate(rest_cell(gating), REST_CORNER, vin, 0.0, REST_PERIODS, load=REST_LOAD,
                                output_share=REST_SHARE, start=0.0, rest=True)
            simulated = spice.cell(REST_CORNER, {"gating": gating, "cout": REST_SHARE, "iload": REST_LOAD},
                                   periods=REST_PERIODS)
            found[gating] = (float(run.lowest_ever[0]), simulated["lowest_x"])
        return found[gating]
    return lowest


@pytest.mark.simulator
@pytest.mark.parametrize("gating", ["cross", "coupled"])
def test_first_dip_from_rest_agrees_with_ngspice(from_rest, gating):
    lowest, found = from_rest(gating)
    # seen: cross, model -0.353 V against ngspice -0.374 V; coupled, -0.227 V against -0.204 V
    assert found < 0
    assert 0.75 < lowest / found < 1.33


@pytest.mark.simulator
def test_coupled_gating_dips_less_than_cross_gating(from_rest):
    cross, coupled = from_rest("cross"), from_rest("coupled")
    # seen: model -0.353 V and -0.227 V, ngspice -0.374 V and -0.204 V
    assert coupled[0] > cross[0]
    assert coupled[1] > cross[1]


def test_held_output_draws_what_it_delivers():
    # with VOUT held, every coulomb drawn from the rail reaches VOUT; seen equal to every printed digit
    run = cell.simulate(rest_cell("coupled"), REST_CORNER, 0.45, numpy.array([0.6, 1.0]), REST_PERIODS)
    assert numpy.all(run.delivered > 0)
    assert run.drawn == pytest.approx(run.delivered, rel=0.02, abs=0)
