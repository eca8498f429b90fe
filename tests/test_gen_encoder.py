"""Known-answer tests of the encoder generator (scripts/gen_encoder.py).

The generator writes the Gray ROM wiring, the one-hot gates and the bench's
expected words; these tests hold them to the truth table written out by hand.
"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_encoder as g  # noqa: E402


def parse(text):
    """Instances of the one subcircuit: name -> (nodes, model)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, inst = None, {}
    for line in lines:
        f = line.split()
        if f[0].lower() == ".subckt":
            ports = f[2:]
        elif f[0][0] in "Xx":
            params = [x for x in f[1:] if "=" in x]
            words = [x for x in f[1:] if "=" not in x]
            inst[f[0]] = (words[:-1], words[-1], params)
    return ports, inst


ENC_PORTS, ENC = parse(g.encoder())


def test_gray_known_values():
    # Gray code written out by hand for a few codes
    assert [g.gray(k) for k in (0, 1, 2, 3, 4, 7, 8, 15, 16, 31)] == \
        [0b00000, 0b00001, 0b00011, 0b00010, 0b00110, 0b00100, 0b01100, 0b01000, 0b11000, 0b10000]


def test_gray_adjacent_codes_differ_in_one_bit():
    for k in range(31):
        assert bin(g.gray(k) ^ g.gray(k + 1)).count("1") == 1


def test_onehot_of_thermometer_codes():
    for c in range(32):
        assert g.onehot(g.therm(c)) == c


def test_onehot_bubbles_known_answers():
    t = g.therm(11); t[9] = 0          # 1..9, T10 = 0, T11 = 1
    assert g.onehot(t) == 9
    t = g.therm(15); t[17] = 1         # isolated 1 at T18
    assert g.onehot(t) == 15
    t = g.therm(0); t[1] = 1           # T1 = 0, T2 = 1
    assert g.onehot(t) == 0


def test_onehot_rejects_uncorrectable_bubble():
    t = g.therm(20); t[9] = 0          # a 0 deep inside the ones: two gates fire
    with pytest.raises(AssertionError):
        g.onehot(t)


def test_encoder_ports_follow_interfaces():
    want = ["VCC", "GND"] + [f"T{k}{p}" for k in range(1, 32) for p in "PN"] + ["CKP", "CKN"] \
        + [f"D{p}{b}" for b in range(5) for p in "PN"] + ["VBN"]
    assert ENC_PORTS == want


def test_cml2cmos_ports_follow_interfaces():
    ports, _ = parse(g.cml2cmos())
    want = ["VCC", "VDDL", "GND", "TEST_EN"] + [f"H{p}{b}" for b in range(5) for p in "PN"] \
        + ["HVP", "HVN"] + [f"Q{b}" for b in range(5)] + ["QV", "VBN"]
    assert ports == want


def test_cml2cmos_off_with_test_en_low():
    """Every tail on the switched line, every divider behind a switch whose gate
    is the level shifter's output, and every O node clamped by ENB."""
    _, inst = parse(g.cml2cmos())
    tails = [n for n, (nodes, model, _) in inst.items() if n.endswith("T") and model == "sg13_lv_nmos"]
    assert len(tails) == 6 and all(inst[n][0][1] == "VBS" for n in tails)
    tops = [n for n in inst if n.startswith("XRD") and n.endswith("A")]
    assert len(tops) == 12
    for n in tops:
        top = inst[n][0][0]
        switch = [m for m, (nodes, model, _) in inst.items() if model == "sg13_hv_pmos" and nodes[0] == top]
        assert len(switch) == 1 and inst[switch[0]][0][1] == "ENHB"
    clamps = [n for n in inst if n.endswith("OC")]
    assert len(clamps) == 6 and all(inst[n][0][1] == "ENB" and inst[n][0][2] == "GND" for n in clamps)


def test_rom_wiring_matches_gray():
    # every gate output H_k drives exactly one follower a bit, onto LT_b if bit b of Gray(k) is 1
    seen = {}
    for name, (nodes, model, _) in ENC.items():
        m = re.fullmatch(r"XQR(\d+)_(\d)", name)
        if not m:
            continue
        k, b = int(m.group(1)), int(m.group(2))
        c, base, e, bn = nodes
        assert (c, base, bn, model) == ("VCC", f"H{k}", "GND", "npn13G2")
        want = f"LT{b}" if (g.gray(k) >> b) & 1 else f"LC{b}"
        assert e == want, (name, e, want)
        seen[(k, b)] = e
    assert len(seen) == 32 * 5
    # DR-4: H0 drives all five complement lines
    assert [seen[(0, b)] for b in range(5)] == [f"LC{b}" for b in range(5)]
    # 16 followers on every line
    for b in range(5):
        for line in (f"LT{b}", f"LC{b}"):
            assert sum(1 for e in seen.values() if e == line) == 16


def test_gate_inputs_follow_truth_table():
    # H_k = NOR(/T(k-1), /T(k), T(k+1)): the collectors of its input devices are H_k
    for k in range(32):
        ins = sorted(nodes[1] for name, (nodes, _, _) in ENC.items()
                     if re.fullmatch(rf"XQG{k}_\d", name))
        want = ["T1P"] if k == 0 else sorted(
            ([f"T{k-1}N"] if k >= 2 else []) + [f"T{k}N"] + ([f"T{k+1}P"] if k <= 30 else []))
        assert ins == want, (k, ins, want)


def test_matched_devices_have_no_m():
    # only nMOS tails may use m=; no npn or resistor
    for name, (nodes, model, params) in ENC.items():
        if any(p.startswith("m=") for p in params):
            assert model == "sg13_lv_nmos", name


def test_bench_expected_words_are_gray_of_cases():
    text = g.bench()
    cases = g.bench_cases()
    words = [g.gray(g.onehot(tv)) for tv, _ in cases[1:]]
    for b in range(5):
        line = next(l for l in text.splitlines() if l.startswith(f"compose ex{b} values"))
        vals = [int(x) for x in line.split()[3:]]
        assert vals == [(w >> b) & 1 for w in words]
    assert any(lab.startswith("bubble") for _, lab in cases)
    assert {g.onehot(tv) for tv, _ in cases} == set(range(32))


def test_committed_files_are_fresh():
    for path, text in (("cells/encoder.spice", g.encoder()), ("cells/cml2cmos.spice", g.cml2cmos()),
                       ("benches/encoder.sp", g.bench())):
        assert (ROOT / path).read_text() == text, f"{path} is stale: run scripts/gen_encoder.py"


def test_bad_option_fails():
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_encoder.py"), "--bogus"],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "usage" in (r.stderr + r.stdout).lower()
