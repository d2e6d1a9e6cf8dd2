# ----------------------------------------------------------------------------
# test_model_fit.py    Fit, worst cases and parsing of the model bench
# ----------------------------------------------------------------------------

import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from becanto import model_fit

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = [(0, 0), (63, 63), (25, -40), (-63, 13), (7, 0), (-1, -1), (1, 63), (40, -63)]


def elements(scale=1.0):
    values = dict(model_fit.NOMINAL)
    values["c_off"] = 2e-15
    values["r_unit_3"] = 350.0
    values["c_unit_5"] = 22e-15 * scale
    return values


LOOP = {"z_loop": 27 + 67j, "g_port": -6 - 149j, "h_open": -0.10 - 0.16j, "e_loop": 0.015 - 0.008j}


# ----------------------------------------------------------------------------
# Canceller network against ngspice
# ----------------------------------------------------------------------------

def ideal_divider(name, value, in_node, top, ref, code):
    lines = [f"c{name}in {in_node} 0 {value['c_in']}", f"c{name}top {top} 0 {value['c_top']}",
             f"c{name}ref {ref} 0 {value['c_ref']}", f"c{name}tr {top} {ref} {value['c_top_ref']}",
             f"c{name}it {in_node} {top} {value['c_in_top']}"]
    for k in range(6):
        units, bottom = 2 ** k, f"{name}b{k}"
        lines += [f"c{name}u{k} {top} {bottom} {units * value[f'c_unit_{k}']}",
                  f"c{name}p{k} {bottom} 0 {value[f'c_bottom_{k}']}"]
        if (abs(code) >> k) & 1:
            lines.append(f"r{name}s{k} {in_node} {bottom} {value[f'r_unit_{k}'] / units}")
        else:
            lines += [f"r{name}g{k} {bottom} 0 {value[f'r_unit_{k}'] / units}",
                      f"c{name}o{k} {in_node} {bottom} {units * value['c_off']}",
                      f"r{name}d{k} {in_node} {name}d{k} {value[f'r_unit_{k}'] / units}",
                      f"c{name}d{k} {name}d{k} 0 {units * value[f'c_dummy_{k}']}"]
    lines += [f"c{name}x{k} {name}b{k} {name}b{k + 1} {value[f'c_chain_{k}']}" for k in range(5)]
    near, far = ("cn", "cp") if code < 0 else ("cp", "cn")
    lines += [f"r{name}ra {top} {near} {value['r_rev']}", f"r{name}rb {ref} {far} {value['r_rev']}",
              f"c{name}ra {top} {far} {value['c_rev_off']}", f"c{name}rb {ref} {near} {value['c_rev_off']}"]
    return lines


def ngspice_thevenin(tmp_path, value, code):
    lines = ["ideal canceller",
             f"vtx tx 0 dc 0 ac {model_fit.E_TX}", f"rtx tx txin {model_fit.R_COUPLER}",
             f"ctx txin 0 {value['c_txin']}", f"ri txin iqi {value['r_split_i']}",
             f"cq txin iqq {value['c_split_q']}", f"rq iqq 0 {value['r_split_q']}",
             f"ccp cp 0 {value['c_loop']}", f"ccn cn 0 {value['c_loop']}", "iprobe cn cp dc 0 ac 0"]
    lines += ideal_divider("i", value, "iqi", "topi", "refi", code[0])
    lines += ideal_divider("q", value, "iqq", "topq", "refq", code[1])
    lines += [".control", f"ac lin 1 {model_fit.F_TX} {model_fit.F_TX}", "let v = v(cp) - v(cn)",
              "print real(v) imag(v)", "alter vtx acmag = 0", "alter iprobe acmag = 1",
              f"ac lin 1 {model_fit.F_TX} {model_fit.F_TX}", "let z = v(cp) - v(cn)",
              "print real(z) imag(z)", ".endc", ".end", ""]
    deck = tmp_path / "ideal.sp"
    deck.write_text("\n".join(lines))
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60).stdout
    numbers = [float(line.split("=")[1]) for line in out.splitlines()
               if line.strip().startswith(("real(", "imag("))]
    assert len(numbers) == 4, out
    return complex(numbers[0], numbers[1]), complex(numbers[2], numbers[3])


def test_network_matches_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed")
    value = elements()
    model_v, model_z = model_fit.canceller_thevenin(value, CODES[:4])
    for code, voltage, impedance in zip(CODES[:4], model_v, model_z):
        spice_v, spice_z = ngspice_thevenin(tmp_path, value, code)
        assert abs(voltage - spice_v) < 1e-5 * abs(spice_v)
        assert abs(impedance - spice_z) < 1e-5 * abs(spice_z)


def test_network_reverses_sign_with_both_codes():
    voltage, impedance = model_fit.canceller_thevenin(elements(), [(25, -40), (-25, 40)])
    assert voltage[0] == pytest.approx(-voltage[1], rel=1e-9)
    assert impedance[0] == pytest.approx(impedance[1], rel=1e-9)


def test_network_refuses_codes_past_full_scale():
    with pytest.raises(model_fit.ModelError):
        model_fit.canceller_thevenin(elements(), [(64, 0)])


# ----------------------------------------------------------------------------
# Loop and canceller fits
# ----------------------------------------------------------------------------

def test_loop_fit_recovers_the_loop():
    value = elements()
    transmit, leakage = model_fit.load_parts(value, LOOP, CODES)
    found = model_fit.fit_loop(*model_fit.canceller_thevenin(value, CODES), transmit, leakage)
    for name, expected in LOOP.items():
        assert abs(found[name] - expected) < 1e-9 * abs(expected)


def test_loop_fit_sees_a_doubled_transmit():
    value = elements()
    transmit, leakage = model_fit.load_parts(value, LOOP, CODES)
    found = model_fit.fit_loop(*model_fit.canceller_thevenin(value, CODES), 2 * transmit, leakage)
    assert abs(found["g_port"] - 2 * LOOP["g_port"]) < 1e-9 * abs(LOOP["g_port"])


def test_canceller_fit_reproduces_the_canceller():
    truth = elements()
    codes = [(0, 0)] + [(s_i * i, s_q * q) for s_i, s_q in model_fit.QUADRANTS
                        for i in (1, 22, 43, 63) for q in (5, 30, 63)]
    voltage, impedance = model_fit.canceller_thevenin(truth, codes)
    start = {name: value * 1.03 for name, value in truth.items()}
    found, loop, rms = model_fit.fit_canceller(codes, voltage, impedance, start=start)
    assert loop is None
    assert rms < 1e-4
    model_v, model_z = model_fit.canceller_thevenin(found, [(31, -17), (-50, -50)])
    true_v, true_z = model_fit.canceller_thevenin(truth, [(31, -17), (-50, -50)])
    assert np.max(np.abs(model_v - true_v) / np.abs(true_v)) < 1e-3
    assert np.max(np.abs(model_z - true_z) / np.abs(true_z)) < 1e-3


def test_closed_fit_recovers_the_loop():
    truth = elements()
    codes = [(0, 0)] + [(s_i * i, s_q * q) for s_i, s_q in model_fit.QUADRANTS
                        for i in (1, 22, 43, 63) for q in (5, 30, 63)]
    voltage, impedance = model_fit.canceller_thevenin(truth, codes)
    near = [(40, 40), (41, 40), (40, 41), (41, 41), (-40, 40)]
    transmit, leakage = model_fit.load_parts(truth, LOOP, near)
    found, loop, rms = model_fit.fit_canceller(codes, voltage, impedance, closed=(near, transmit, leakage),
                                               start=truth)
    assert rms < 1e-6
    for name, expected in LOOP.items():
        assert abs(loop[name] - expected) < 1e-4 * abs(expected)


def test_canceller_fit_refuses_garbled_data():
    with pytest.raises(model_fit.ModelError):
        model_fit.fit_canceller(CODES, np.full(len(CODES), np.nan), np.ones(len(CODES)))
    with pytest.raises(model_fit.ModelError):
        model_fit.fit_canceller(CODES, np.ones(3), np.ones(len(CODES)))


# ----------------------------------------------------------------------------
# Vector error near the trim
# ----------------------------------------------------------------------------

def test_vector_error_known_answer():
    value = elements()
    transmit, leakage = model_fit.load_parts(value, LOOP, CODES)
    measured = transmit.copy()
    measured[2] += 0.003j
    assert model_fit.vector_error_pct(value, LOOP, CODES, measured, leakage, 40.0, 0.15) == pytest.approx(2.0)


def test_vector_error_turns_the_leakage_part():
    value = elements()
    transmit, leakage = model_fit.load_parts(value, LOOP, CODES)
    measured = leakage.copy()
    measured[0] += 0.0015
    # the leakage part's error counts whatever the phase
    for phase in (0.0, 90.0, 217.0):
        assert model_fit.vector_error_pct(value, LOOP, CODES, transmit, measured, phase, 0.15) == pytest.approx(1.0)


def test_vector_error_refuses_no_reference():
    value = elements()
    transmit, leakage = model_fit.load_parts(value, LOOP, CODES)
    with pytest.raises(model_fit.ModelError):
        model_fit.vector_error_pct(value, LOOP, CODES, transmit, leakage, 0.0, 0.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_window_error_takes_the_worst_quadrant(order):
    value = elements()
    pairs = [(30, 30), (31, 30), (-30, 30), (-31, 30)]
    transmit, leakage = model_fit.load_parts(value, LOOP, pairs)
    measured = transmit.copy()
    measured[1] += 0.0015
    measured[3] += 0.0045
    quadrants = [((1, 1), (10.0, pairs[:2])), ((-1, 1), (200.0, pairs[2:]))]
    windows = dict(quadrants[index] for index in order)
    found = model_fit.window_error_pct(value, LOOP, windows, pairs, measured, leakage, 0.15)
    assert found == pytest.approx(3.0)


def test_window_pairs_keep_each_pair_once():
    windows = {(1, 1): (0.0, [(1, 1), (1, 2)]), (1, -1): (0.0, [(1, 2), (1, -1)])}
    assert model_fit.window_pairs(windows) == [(1, 1), (1, 2), (1, -1)]


def test_window_stays_in_its_quadrant():
    assert model_fit.window((63, -1), (1, -1), half=1) == [(62, -2), (62, -1), (63, -2), (63, -1)]
    assert model_fit.window((0, 5), (1, 1), half=1) == [(0, 4), (0, 5), (0, 6), (1, 4), (1, 5), (1, 6)]


# ----------------------------------------------------------------------------
# Detector law
# ----------------------------------------------------------------------------

def test_detector_law_known_answer():
    law = (1.2, 2.0, 0.5, 2.0, 0.01)
    # u = 2 * 0.25 = 0.5, det = 1.2 - 0.5 / sqrt(2) - 0.005
    assert model_fit.detector_law(law, 0.5) == pytest.approx(1.2 - 0.5 / math.sqrt(2.0) - 0.005)
    assert model_fit.detector_law(law, 1e-3) == pytest.approx(1.2 - 2e-6 - 1e-5, abs=1e-12)


def test_detector_fit_recovers_the_law():
    law = (1.21, 3.0, 0.6, 1.7, 0.02)
    drain = 0.01 * 10.0 ** (np.arange(15) * 2.5 / 20.0)
    found = model_fit.fit_detector(drain, model_fit.detector_law(law, drain))
    assert found == pytest.approx(law, rel=1e-4)


def test_detector_fit_refuses_short_or_rising_data():
    drain = np.linspace(0.01, 0.5, 8)
    with pytest.raises(model_fit.ModelError):
        model_fit.fit_detector(drain[:5], 1.2 - drain[:5] ** 2)
    with pytest.raises(model_fit.ModelError):
        model_fit.fit_detector(drain, 1.2 + drain ** 2)
    with pytest.raises(model_fit.ModelError):
        model_fit.fit_detector(drain, np.full(8, np.nan))


# ----------------------------------------------------------------------------
# Comparator offset
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_offset_from_decisions(reverse):
    steps = [8e-3, -8e-3, 2e-3, -2e-3, 0.5e-3, -0.5e-3, 0.15e-3, -0.15e-3]
    offset = 0.3e-3
    decisions = [int(step < offset) for step in steps]
    if reverse:
        steps, decisions = steps[::-1], decisions[::-1]
    assert model_fit.offset_from_decisions(steps, decisions) == pytest.approx((0.15e-3 + 0.5e-3) / 2)


def test_offset_refuses_crossed_or_one_sided_decisions():
    with pytest.raises(model_fit.ModelError):
        model_fit.offset_from_decisions([1e-3, -1e-3], [1, 0])
    with pytest.raises(model_fit.ModelError):
        model_fit.offset_from_decisions([1e-3, -1e-3], [1, 1])
    with pytest.raises(model_fit.ModelError):
        model_fit.offset_from_decisions([1e-3, -1e-3], [1])


# ----------------------------------------------------------------------------
# Search output
# ----------------------------------------------------------------------------

def search_text(rows, finished=True):
    lines = ["parts 0 0 0 0 0 0"]
    lines += [f"search {a:.1f} {p:d} {s:.4f} {i} {q} {d} 1.0e-08" for a, p, s, i, q, d in rows]
    if finished:
        lines.append("searches done")
    return "\n".join(lines) + "\n"


GRID = [(-1.0, 0, 25.0, 10, 5, 1), (-1.0, 1, 21.0, 11, 5, 1), (0.0, 0, 30.0, 12, 6, 1), (0.0, 1, 19.5, 12, 7, 1)]


def test_parse_and_worst_search():
    rows = model_fit.parse_searches(search_text(GRID), [-1.0, 0.0], [0.0, 1.0])
    assert len(rows) == 4
    assert model_fit.worst_search(rows)[2] == 19.5
    assert model_fit.worst_search(rows, -1.0)[2] == 21.0
    assert model_fit.worst_search(rows, 0.0)[1:3] == (1.0, 19.5)


@pytest.mark.parametrize("order", [GRID, GRID[::-1]])
def test_worst_search_in_both_orders(order):
    rows = model_fit.parse_searches(search_text(order), [-1.0, 0.0], [0.0, 1.0])
    assert model_fit.worst_search(rows)[:3] == (0.0, 1.0, 19.5)


def test_parse_refuses_missing_garbled_or_unfinished_runs():
    with pytest.raises(model_fit.ModelError):
        model_fit.parse_searches(search_text(GRID[:3]), [-1.0, 0.0], [0.0, 1.0])
    with pytest.raises(model_fit.ModelError):
        model_fit.parse_searches(search_text(GRID, finished=False), [-1.0, 0.0], [0.0, 1.0])
    with pytest.raises(model_fit.ModelError):
        model_fit.parse_searches(search_text(GRID).replace("19.5000", "nan"), [-1.0, 0.0], [0.0, 1.0])
    with pytest.raises(model_fit.ModelError):
        model_fit.parse_searches(search_text(GRID).replace("30.0000", "3O.0"), [-1.0, 0.0], [0.0, 1.0])
    with pytest.raises(model_fit.ModelError):
        model_fit.parse_searches(search_text(GRID[:3] + [(0.0, 1, 19.5, 12, 7, 0)]), [-1.0, 0.0], [0.0, 1.0])
    with pytest.raises(model_fit.ModelError):
        model_fit.parse_searches(search_text(GRID + GRID[:1]), [-1.0, 0.0], [0.0, 1.0])


def test_worst_search_refuses_an_empty_choice():
    rows = model_fit.parse_searches(search_text(GRID), [-1.0, 0.0], [0.0, 1.0])
    with pytest.raises(model_fit.ModelError):
        model_fit.worst_search(rows, 3.0)


# ----------------------------------------------------------------------------
# Parameter files and the SystemVerilog model
# ----------------------------------------------------------------------------

def full_parameters():
    values = dict(elements())
    for name, value in LOOP.items():
        values[f"{name}_re"], values[f"{name}_im"] = value.real, value.imag
    values["drain_per_load"] = 3.7
    for level, law in enumerate(((1.2, 2.0, 0.6, 2.0, 0.02), (1.25, 0.3, 0.6, 2.0, 0.0))):
        for name, value in zip(model_fit.DETECTOR, law):
            values[f"{name}_{level}"] = value
    values.update(cmp_offset=0.0, cmp_sigma_0=0.0, cmp_sigma_1=0.0)
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model_fit.write_parameters(path, full_parameters())
    assert model_fit.read_parameters(path) == pytest.approx(full_parameters())


def test_parameter_file_refuses_missing_repeated_or_garbled_lines(tmp_path):
    values = full_parameters()
    del values["c_off"]
    with pytest.raises(model_fit.ModelError):
        model_fit.write_parameters(tmp_path / "missing.txt", values)
    path = tmp_path / "parameters.txt"
    model_fit.write_parameters(path, full_parameters())
    text = path.read_text()
    for bad in (text + "c_off 1e-15\n", text.replace("c_off", "c_of"), text.replace("e-15", "x-15", 1),
                "\n".join(text.splitlines()[1:])):
        path.write_text(bad)
        with pytest.raises(model_fit.ModelError):
            model_fit.read_parameters(path)


def run_model(tmp_path, parameters_text, plusargs=("+check",)):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    image = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_check", "-o", str(image),
                    str(ROOT / "model" / "frontend_model.sv"), str(ROOT / "tests" / "model_check.sv")],
                   check=True, capture_output=True, text=True)
    (tmp_path / "parameters.txt").write_text(parameters_text)
    return subprocess.run(["vvp", "-n", str(image), "+parameters=parameters.txt", *plusargs],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)


def test_model_network_agrees_with_the_fit(tmp_path):
    values = full_parameters()
    path = tmp_path / "written.txt"
    model_fit.write_parameters(path, values)
    done = run_model(tmp_path, path.read_text())
    assert done.returncode == 0, done.stdout + done.stderr
    element = {name: values[name] for name in model_fit.ELEMENTS}
    worst = model_fit.check_agreement(done.stdout, element, LOOP, CODES, 1e-9)
    assert worst < 1e-9


def test_agreement_check_sees_a_change(tmp_path):
    values = full_parameters()
    path = tmp_path / "written.txt"
    model_fit.write_parameters(path, values)
    done = run_model(tmp_path, path.read_text())
    element = {name: values[name] for name in model_fit.ELEMENTS}
    element["c_unit_5"] *= 1.01
    with pytest.raises(model_fit.ModelError):
        model_fit.check_agreement(done.stdout, element, LOOP, CODES, 1e-6)
    element = {name: values[name] for name in model_fit.ELEMENTS}
    element["c_chain_1"] *= 1.1
    with pytest.raises(model_fit.ModelError):
        model_fit.check_agreement(done.stdout, element, LOOP, CODES, 1e-6)
    with pytest.raises(model_fit.ModelError):
        model_fit.check_agreement("parts 0 0 1 2 3\n", element, LOOP, CODES, 1e-6)


def test_model_comparator_ranks_in_search_order(tmp_path):
    values = full_parameters()
    path = tmp_path / "written.txt"
    model_fit.write_parameters(path, values)
    done = run_model(tmp_path, path.read_text(), plusargs=("+compare",))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "compare failures 0" in done.stdout, done.stdout


@pytest.mark.parametrize("change", ["drop", "repeat", "garble", "unknown"])
def test_model_refuses_a_bad_parameter_file(tmp_path, change):
    path = tmp_path / "written.txt"
    model_fit.write_parameters(path, full_parameters())
    lines = path.read_text().splitlines()
    if change == "drop":
        lines = lines[1:]
    elif change == "repeat":
        lines.append(lines[0])
    elif change == "garble":
        lines[5] = lines[5].split()[0] + " 2.2x-14 extra"
    else:
        lines[5] = "c_nothing 1e-15"
    done = run_model(tmp_path, "\n".join(lines) + "\n")
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    assert "searches" not in done.stdout
    assert "parts" not in done.stdout
