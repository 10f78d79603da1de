import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout/sky130/check_guard_ring.py"

# layers from the kit's klayout map, kept apart from the check's own table
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)


def run_check(path):
    python = os.environ.get("PYTHON_EXE") or sys.executable
    return subprocess.run([python, str(CHECK), str(path)], capture_output=True, text=True, timeout=60)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def transistor(self, x, y, implant, cell=None):
        self.box(DIFF, x, y, x + 1.0, y + 0.65, cell)
        self.box(POLY, x + 0.35, y - 0.13, x + 0.5, y + 0.78, cell)
        self.box(implant, x - 0.125, y - 0.125, x + 1.125, y + 0.775, cell)

    def ring(self, left, bottom, right, top, implant, gap=0.0, width=0.3):
        # four bars that only abut, so the ring is closed only once they are merged
        middle = (left + right) / 2
        self.box(TAP, left, bottom, middle, bottom + width)
        self.box(TAP, middle + gap, bottom, right, bottom + width)
        self.box(TAP, left, top - width, right, top)
        self.box(TAP, left, bottom + width, left + width, top - width)
        self.box(TAP, right - width, bottom + width, right, top - width)
        margin = 0.125
        self.box(implant, left - margin, bottom - margin, right + margin, bottom + width + margin)
        self.box(implant, left - margin, top - width - margin, right + margin, top + margin)
        self.box(implant, left - margin, bottom - margin, left + width + margin, top + margin)
        self.box(implant, right - width - margin, bottom - margin, right + margin, top + margin)

    def contacts(self, left, bottom, right, top):
        for step in range(int((right - left) / 0.5)):
            self.box(LICON, left + 0.065 + 0.5 * step, bottom + 0.065, left + 0.235 + 0.5 * step, bottom + 0.235)
            self.box(LICON, left + 0.065 + 0.5 * step, top - 0.235, left + 0.235 + 0.5 * step, top - 0.065)

    def write(self, path):
        self.layout.write(str(path))
        return path


def nmos_in_ring(gap=0.0, implant=PSDM):
    drawing = Drawing()
    drawing.ring(0, 0, 4, 3, implant, gap)
    drawing.contacts(0, 0, 4, 3)
    drawing.transistor(1.5, 1.2, NSDM)
    return drawing


def pmos_in_ring(implant=NSDM):
    drawing = Drawing()
    drawing.box(NWELL, -0.5, -0.5, 4.5, 3.5)
    drawing.ring(0, 0, 4, 3, implant)
    drawing.contacts(0, 0, 4, 3)
    drawing.transistor(1.5, 1.2, PSDM)
    return drawing


# rings that pass
def test_a_closed_ring_around_an_nmos_passes(tmp_path):
    done = run_check(nmos_in_ring().write(tmp_path / "closed.gds"))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "every device of top (1) lies inside a closed ring" in done.stdout


def test_two_devices_in_one_ring_pass(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 6, 3, PSDM)
    drawing.transistor(1.0, 1.2, NSDM)
    drawing.transistor(3.5, 1.2, NSDM)
    done = run_check(drawing.write(tmp_path / "two.gds"))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "every device of top (2)" in done.stdout


def test_a_pmos_in_nwell_inside_an_n_tap_ring_passes(tmp_path):
    done = run_check(pmos_in_ring().write(tmp_path / "pmos.gds"))
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_device_in_a_rotated_subcell_is_seen(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 4, 4, PSDM)
    device = drawing.layout.create_cell("device")
    drawing.transistor(0, 0, NSDM, device)
    drawing.top.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1, 90, False, 2.5, 1.5)))
    done = run_check(drawing.write(tmp_path / "subcell.gds"))
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_device_that_abuts_the_inner_edge_of_its_ring_passes(tmp_path):
    drawing = nmos_in_ring()
    drawing.transistor(0.3, 1.2, NSDM)
    done = run_check(drawing.write(tmp_path / "abutting.gds"))
    assert done.returncode == 0, done.stdout + done.stderr


# rings that fail
@pytest.mark.parametrize("gap", [0.3, 0.001])
def test_a_ring_with_one_gap_fails(tmp_path, gap):
    done = run_check(nmos_in_ring(gap).write(tmp_path / "gap.gds"))
    assert done.returncode != 0
    assert done.stdout == "nmos at (2.000, 1.525) um is outside every closed ring of p+ substrate tap\n"
    assert "1 of 1 devices in top lack a guard ring" in done.stderr


def test_a_device_reaching_one_grid_step_into_its_ring_fails(tmp_path):
    drawing = nmos_in_ring()
    drawing.transistor(0.299, 1.2, NSDM)
    done = run_check(drawing.write(tmp_path / "overlap.gds"))
    assert done.returncode != 0
    assert done.stdout == "nmos at (0.799, 1.525) um is outside every closed ring of p+ substrate tap\n"


def test_an_n_tap_ring_around_an_nmos_fails(tmp_path):
    done = run_check(nmos_in_ring(implant=NSDM).write(tmp_path / "wrong.gds"))
    assert done.returncode != 0
    assert "nmos at (2.000, 1.525) um is outside every closed ring of p+ substrate tap" in done.stdout


def test_a_p_tap_ring_around_a_pmos_fails(tmp_path):
    done = run_check(pmos_in_ring(implant=PSDM).write(tmp_path / "wrong.gds"))
    assert done.returncode != 0
    assert "pmos at (2.000, 1.525) um is outside every closed ring of n+ tap in its own well" in done.stdout


def test_an_n_tap_ring_in_another_well_fails(tmp_path):
    drawing = Drawing()
    drawing.box(NWELL, -0.5, -0.5, 4.5, 0.8)
    drawing.box(NWELL, -0.5, 2.2, 4.5, 3.5)
    drawing.box(NWELL, -0.5, 0.8, 0.8, 2.2)
    drawing.box(NWELL, 3.2, 0.8, 4.5, 2.2)
    drawing.box(NWELL, 1.2, 1.0, 2.8, 2.0)
    drawing.ring(0, 0, 4, 3, NSDM)
    drawing.transistor(1.5, 1.2, PSDM)
    done = run_check(drawing.write(tmp_path / "apart.gds"))
    assert done.returncode != 0
    assert "pmos at (2.000, 1.525) um is outside every closed ring of n+ tap in its own well" in done.stdout


def test_a_device_outside_every_ring_is_named(tmp_path):
    drawing = nmos_in_ring()
    drawing.transistor(10.0, 1.2, NSDM)
    done = run_check(drawing.write(tmp_path / "outside.gds"))
    assert done.returncode != 0
    assert done.stdout == "nmos at (10.500, 1.525) um is outside every closed ring of p+ substrate tap\n"
    assert "1 of 2 devices in top lack a guard ring" in done.stderr


def test_a_device_without_implant_fails(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 4, 3, PSDM)
    drawing.box(DIFF, 1.5, 1.2, 2.5, 1.85)
    drawing.box(POLY, 1.85, 1.07, 2.0, 1.98)
    done = run_check(drawing.write(tmp_path / "bare.gds"))
    assert done.returncode != 0
    assert "device at (2.000, 1.525) um is neither nmos nor pmos" in done.stdout


# inputs the check cannot judge
def test_a_layout_without_transistors_fails(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 4, 3, PSDM)
    drawing.box(DIFF, 1.5, 1.2, 2.5, 1.85)
    done = run_check(drawing.write(tmp_path / "empty.gds"))
    assert done.returncode != 0
    assert "has no transistor" in done.stderr


def test_two_top_cells_fail(tmp_path):
    drawing = nmos_in_ring()
    drawing.layout.create_cell("stray")
    done = run_check(drawing.write(tmp_path / "two_tops.gds"))
    assert done.returncode != 0
    assert "has 2 top cells, not one" in done.stderr


def test_a_missing_file_fails(tmp_path):
    done = run_check(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "cannot read" in done.stderr and "errno=2" in done.stderr


@pytest.mark.parametrize("garble", [lambda data: b"not a layout\n", lambda data: b"", lambda data: data[:len(data) // 2]])
def test_an_unreadable_file_fails(tmp_path, garble):
    path = nmos_in_ring().write(tmp_path / "whole.gds")
    path.write_bytes(garble(path.read_bytes()))
    done = run_check(path)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


@pytest.mark.xfail(strict=True, reason="listed miss: a closed p+ tap ring with no licon contact passes "
                                      "(0 contacts on the ring, exit 0), though a floating ring is no guard ring")
def test_a_ring_without_contacts_fails(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 4, 3, PSDM)
    drawing.transistor(1.5, 1.2, NSDM)
    done = run_check(drawing.write(tmp_path / "floating.gds"))
    assert done.returncode != 0


@pytest.mark.xfail(strict=True, reason="listed miss: an nmos in the isolated p-well of a deep nwell passes on a p+ tap "
                                      "ring outside the deep nwell (exit 0), though that ring does not tap its well")
def test_an_nmos_in_deep_nwell_needs_a_ring_inside_it(tmp_path):
    drawing = Drawing()
    drawing.box((64, 18), 1.0, 1.0, 7.0, 6.0)
    drawing.box(NWELL, 0.6, 0.6, 7.4, 1.6)
    drawing.box(NWELL, 0.6, 5.4, 7.4, 6.4)
    drawing.box(NWELL, 0.6, 1.6, 1.6, 5.4)
    drawing.box(NWELL, 6.4, 1.6, 7.4, 5.4)
    drawing.ring(-1.0, -1.0, 9.0, 8.0, PSDM)
    drawing.transistor(3.5, 3.2, NSDM)
    done = run_check(drawing.write(tmp_path / "isolated.gds"))
    assert done.returncode != 0
