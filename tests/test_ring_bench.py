import math
import re
import tomllib

import pytest

from pickup.ring import bench, measure
from pickup.sizing import spice

CORNERS = bench.corners()


def test_reads_the_seven_corners():
    assert CORNERS["ss_cold"] == ("ss", -20.0)
    assert CORNERS["ff_hot"] == ("ff", 85.0)
    assert len(CORNERS) == 7


@pytest.mark.parametrize("text, reason", [
    ("", "lists no corners"),
    ("[[corner]]\nname = \"tt\"\ntemp = 27\n", "a corner without 'process'"),
    ("[[corner]\nname = \"tt\"\n", "Expected"),
])
def test_refuses_a_corner_file_that_is_garbled_or_empty(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=reason):
        bench.corners(path)


def test_refuses_a_missing_corner_file(tmp_path):
    with pytest.raises(bench.BenchError, match="No such file"):
        bench.corners(tmp_path / "none.toml")


def test_deck_takes_the_design_point_at_the_corners_process():
    point = tomllib.loads(bench.POINT.read_text())
    text = bench.deck(bench.Run("ss_cold", 0.45, 100e-9, 120e-6), *CORNERS["ss_cold"])
    assert "@" not in text.replace("$PDK_ROOT", "")
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss\n" in text
    assert ".temp -20\n" in text
    assert f".param cbootstrap={spice.text(point['farads']['ss_-20']['bootstrap'])}\n" in text
    assert f"C_flying phase node {spice.text(point['farads']['ss_-20']['flying'])}\n" in text
    assert "sky130_fd_pr__nfet_01v8_lvt w=16 nf=8" in text
    assert "sky130_fd_pr__pfet_01v8 w=10 nf=5" in text
    assert "Vin vin 0 pwl(0 0 1e-07 0.45)" in text
    assert "tran 2e-09 0.00012 0 2e-09" in text


def test_deck_takes_the_cold_and_hot_corners_from_their_process():
    cold = bench.deck(bench.Run("tt_cold", 0.5, 100e-9, 60e-6), *CORNERS["tt_cold"])
    hot = bench.deck(bench.Run("tt_hot", 0.5, 100e-9, 60e-6), *CORNERS["tt_hot"])
    assert re.findall(r"\.param cbootstrap=\S+", cold) == re.findall(r"\.param cbootstrap=\S+", hot)
    assert ".temp -20\n" in cold and ".temp 85\n" in hot


def test_refuses_an_unknown_process():
    with pytest.raises(bench.BenchError, match="process 'nokit'"):
        bench.deck(bench.Run("tt", 0.45, 100e-9, 60e-6), "nokit", 27.0)


@pytest.mark.parametrize("old, new, reason", [
    ("stages = 2", "stages = 4", "4 stages"),
    ('gating = "coupled"', 'gating = "cross"', "cross gating"),
    ('output_device = "pfet_01v8_l0p35"', 'output_device = "pfet_01v8_lvt_l0p5"', "one length"),
])
def test_refuses_a_design_point_the_bench_cannot_draw(tmp_path, old, new, reason):
    text = bench.POINT.read_text()
    assert old in text
    path = tmp_path / "pump.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(bench.BenchError, match=reason):
        bench.deck(bench.Run("tt", 0.45, 100e-9, 60e-6), "tt", 27.0, point=path)


@pytest.mark.parametrize("output, reason", [
    ("ngspice done\n", "no single"),
    ("figure vdl_current 1e-9\nfigure vdl_current 2e-9\n", "no single"),
    ("figure vdl_current\n", "no single"),
    ("figure vdl_current 1.0.2\n", "not a number"),
    ("figure vdl_current nan\n", "not a number"),
])
def test_refuses_a_missing_or_garbled_current_line(output, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.vdl_current(output, "run")


def test_reads_the_current_line():
    assert bench.vdl_current("x\nfigure vdl_current -1.5e-09\n", "run") == -1.5e-9


def test_plans_every_corner_input_and_the_stretch_start():
    runs = bench.plan(CORNERS)
    assert len(runs) == 7 * 4 + 2 + 1
    assert bench.Run("ss_cold", 0.4, bench.SLOW_RAMP, bench.START_STOP[bench.SLOW_RAMP]) in runs
    assert bench.Run("ff_hot", 0.6, bench.FAST_RAMP, bench.SPEED_STOP, vdl=0.8) in runs
    assert len(bench.plan(CORNERS, starts_only=True)) == 7


def test_measured_current_and_levels_agree_with_ngspice(tmp_path):
    # a second computation of the bench's figures: ngspice's own measures over the same window
    run = bench.Run("tt", 0.45, 100e-9, 24e-6)
    settle = run.stop - bench.WINDOW
    text = bench.deck(run, *CORNERS["tt"])
    checks = (f"meas tran check_current avg i(vin) from={settle:g}\necho figure check_current $&check_current\n"
              f"meas tran check_high max v(p1) from={settle:g}\necho figure check_high $&check_high\n"
              f"meas tran check_low min v(n2) from={settle:g}\necho figure check_low $&check_low\n")
    path = tmp_path / "ring.sp"
    path.write_text(text.replace("write ring.raw", checks + "write ring.raw"))
    output = spice.ngspice(path, "on the cross-check")
    printed = dict(line.split()[1:] for line in output.splitlines() if line.startswith("figure check_"))
    found = measure.figures(measure.read(tmp_path / "ring.raw", measure.VARIABLES + (measure.WELL,)), run.vin, settle)
    assert found["current"] == pytest.approx(-float(printed["check_current"]), rel=0.01)
    assert found["high_p1"] == pytest.approx(float(printed["check_high"]), abs=1e-4)
    assert found["low_n2"] == pytest.approx(float(printed["check_low"]), abs=1e-4)


def test_ring_starts_at_ss_cold(tmp_path):
    run = bench.Run("ss_cold", 0.45, bench.FAST_RAMP, bench.START_STOP[bench.FAST_RAMP])
    found, checks = bench.simulate(run, CORNERS, tmp_path)
    failed = [name for name, _, _, passed in checks if not passed]
    assert not failed, f"{failed}; start {found['start']} s, frequency {found['frequency']:g} Hz"
    assert math.isfinite(found["start"]) and math.isfinite(found["release"])


@pytest.mark.xfail(strict=True, reason="miss:ring:start_ss_cold_slow_ramp in signoff/pending: from VIN ramped in "
                                       "100 us at ss, -20 C the ring releases its start path and then stops")
def test_ring_starts_at_ss_cold_from_the_slow_ramp(tmp_path):
    run = bench.Run("ss_cold", 0.45, bench.SLOW_RAMP, bench.START_STOP[bench.SLOW_RAMP])
    found, checks = bench.simulate(run, CORNERS, tmp_path)
    failed = [name for name, _, _, passed in checks if not passed]
    assert not failed, f"{failed}; start {found['start']} s, frequency {found['frequency']:g} Hz"


def start_devices():
    """The start detector's pfet in the stage and its hold in the ring, from the netlisted schematic."""
    from pickup import netlist
    # the parser refuses the stage's ideal bootstrap capacitors, which the layout replaces with tiles
    text = "".join(line for line in bench.NETLIST.read_text().splitlines(keepends=True) if not line.startswith("C_"))
    cells = netlist.parse(text, bench.NETLIST)
    stage = {item.name: item for item in netlist.transistors(cells["ring_stage"])}
    ring = cells["ring"]
    ring.instances = [item for item in ring.instances if item.device is not None]
    ring = {item.name: item for item in netlist.transistors(ring)}
    return stage["XM_detect_p"], ring["XM_detect_hold"]


def test_start_detector_releases_where_the_hand_calculation_says(tmp_path):
    # The detector pulls DET up from a high rail with its gate on the twin half's low rail, and the hold pulls it
    # down while START is at VIN. We sweep the rail difference at tt and find where DET reaches 0.2 V, near the
    # start inverter's trip. The hand calculation puts the difference where the two currents meet: the hold from
    # the device table's nfet_01v8_lvt at L 1 um (106 nA/um at 0.45 V, tt) scaled to its length, the detector
    # from our pfet_01v8 table at L 0.35 um scaled to its length.
    from pickup.sizing import devices
    detector, hold = start_devices()
    assert (detector.model, detector.gate, detector.drain) == ("pfet_01v8", "LN", "DET")
    assert (hold.model, hold.gate, hold.drain) == ("nfet_01v8_lvt", "START", "DET")
    held = 106e-9 * hold.width / hold.length
    table = devices.load("pfet_01v8_l0p35")
    differences = [0.4 + 0.005 * step for step in range(121)]
    pulled = [detector.width * 0.35 / detector.length * float(table.forward("tt_27", difference, difference - 0.2,
                                                                                 0.0)) for difference in differences]
    by_hand = next(difference for difference, current in zip(differences, pulled) if current >= held)
    deck = (f"* start detector against its hold\n.lib {spice.library()} tt\n.temp 27\n"
            "Vrail rail 0 0.5\nVstart start 0 0.45\n"
            f"Xdetect det 0 rail rail sky130_fd_pr__{detector.model} L={detector.length:g} W={detector.width:g} nf=1\n"
            f"Xhold det start 0 0 sky130_fd_pr__{hold.model} L={hold.length:g} W={hold.width:g} nf=1\n"
            ".control\ndc Vrail 0.3 1.2 0.005\nmeas dc level when v(det)=0.2 rise=1\necho figure level $&level\n"
            ".endc\n.end\n")
    path = tmp_path / "detector.sp"
    path.write_text(deck)
    output = spice.ngspice(path, "on the detector")
    level = float(next(line.split()[2] for line in output.splitlines() if line.startswith("figure level")))
    assert level == pytest.approx(by_hand, rel=0.15)


def flattened():
    """Every transistor of the netlisted ring with its nets as the bench's deck names them."""
    from pickup import netlist
    text = "".join(line for line in bench.NETLIST.read_text().splitlines(keepends=True) if not line.startswith("C_"))
    cells = netlist.parse(text, bench.NETLIST)
    ring, stage = cells["ring"], cells["ring_stage"]
    outside = {"P1": "p1", "N1": "n1", "P2": "p2", "N2": "n2", "VIN": "vin", "VDL": "vdl", "VSS": "0"}

    def ring_net(net):
        return outside.get(net, f"xring.{net.lower()}")
    found = []
    for item in ring.instances:
        if item.device is None:
            ports = dict(zip(stage.ports, (ring_net(net) for net in item.nets)))
            for device in netlist.transistors(stage):
                nets = [ports.get(net, f"xring.{item.name.lower()}.{net.lower()}")
                        for net in (device.drain, device.gate, device.source, device.body)]
                found.append((device, *nets))
    ring.instances = [item for item in ring.instances if item.device is not None]
    found += [(device, *(ring_net(net) for net in (device.drain, device.gate, device.source, device.body)))
              for device in netlist.transistors(ring)]
    return found


def table_current(device, drain, gate, source, body, corner):
    """A out of the higher of drain and source through the device, from our drain-current tables at the nearest
    length at or below its own, scaled by the length ratio."""
    from pickup.sizing import devices
    for length in sorted({device.length, 0.5, 0.35}, reverse=True):
        if length > device.length:
            continue
        try:
            table = devices.load(f"{device.model}_l{length:g}".replace(".", "p"))
            break
        except devices.DeviceError:
            continue
    high, low = max(drain, source), min(drain, source)
    if device.model.startswith("pfet"):
        arguments = (high - gate, high - low, body - high)
    else:
        arguments = (gate - low, high - low, low - body)
    return float(table.forward(corner, *arguments)) * device.width * length / device.length


@pytest.mark.xfail(strict=True, reason="miss:ring:stopped_current_from_tables in signoff/pending: the device "
                                       "tables put 1.6 times the simulated current through the stopped ring's "
                                       "devices at VIN")
def test_stopped_ring_current_is_its_devices_leakage(tmp_path):
    # ff, 85 C, VIN 0.6 V, VDL 0.8 V: the ring starts, releases its start path and stops. The cells get a VIN of
    # their own, and the node voltages at the end of the run give each device at VIN its table current.
    run = bench.Run("ff_hot", 0.6, bench.FAST_RAMP, 30e-6, vdl=0.8)
    text = bench.deck(run, *CORNERS["ff_hot"])
    text = text.replace(" vin vout cell", " vin_cells vout cell").replace(
        "Vin vin 0 pwl(", "Vin_cells vin_cells 0 pwl(0 0 1e-07 0.6)\nVin vin 0 pwl(")
    # every node at 100 ns points, so that the whole ring's raw file stays small
    text = re.sub(r"^(tran \S+ (\S+) 0 \S+)$", r"\1\nlinearize\nwrite all.raw all", text.replace(
        "tran 2e-09 ", "tran 1e-07 "), flags=re.M)
    path = tmp_path / "ring.sp"
    path.write_text(text)
    spice.ngspice(path, "on the stopped ring")
    lines = (tmp_path / "all.raw").read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    begin = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[begin:begin + count]]
    rows = [line for line in lines[lines.index("Values:") + 1:] if line.strip()]
    points = [[float(rows[start].split()[1])] + [float(value) for value in rows[start + 1:start + count]]
              for start in range(0, len(rows), count)]
    voltage = dict(zip(names, points[-1]))
    # the ring's mean current over the last 10 us, a stopped ring's being flat
    last = [point[names.index("i(vin)")] for point in points if point[0] >= 20e-6]
    simulated = -sum(last) / len(last)
    assert voltage["v(xring.pw)"] < measure.RELEASED

    def at(net):
        return 0.0 if net == "0" else voltage[f"v({net})"]
    by_hand = 0.0
    for device, drain, gate, source, body in flattened():
        if "vin" in (drain, source) and drain != source:
            current = table_current(device, at(drain), at(gate), at(source), at(body), "ff_85")
            by_hand += current if max(at(drain), at(source)) == at("vin") else -current
    assert simulated > 0
    assert simulated / 1.5 <= by_hand <= 1.5 * simulated, f"{by_hand:g} A from the tables, {simulated:g} A simulated"


def test_start_path_is_found_in_the_ring_only(tmp_path):
    assert bench.start_path(bench.NETLIST)
    assert not bench.start_path(bench.ATTEMPTS / "attempt13.spice")
    # a PW net inside another subcircuit does not count
    path = tmp_path / "ring.spice"
    path.write_text(".subckt other A PW\nXM1 A PW A A sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n"
                    ".subckt ring P1 N1 P2 N2 VIN VDL VSS\nXM1 P1 VIN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n")
    assert not bench.start_path(path)
    with pytest.raises(bench.BenchError):
        bench.start_path(tmp_path / "missing.spice")


@pytest.mark.parametrize("value, text", [(math.nan, "no start path"), (math.inf, "held"), (2.5e-6, "2.5"),
                                         (0.0, "0.0")])
def test_release_column(value, text):
    assert bench.released(value) == text
