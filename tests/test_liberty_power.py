"""OpenSTA's power analysis on the committed Liberty files"""

import subprocess

import pytest

from whichfirst import hung, libparse

LIBRARIES = ["views/lib/whichfirst_typ_1p20V_25C.lib", "views/lib/whichfirst_slow_1p08V_125C.lib"]


def cell_pins(path):
    """Input and output pins of every cell in a Liberty file."""
    return {name: {pin: group.attribute("direction") for pin, group in libparse.pins(cell).items()}
            for name, cell in libparse.cells(libparse.parse(path)).items()}


def design(cells):
    """One instance of every cell, each pin on a port of its own."""
    ports, lines = [], []
    for cell, pins in cells.items():
        connections = []
        for pin, direction in pins.items():
            port = f"{cell}_{pin}"
            ports.append((direction, port))
            connections.append(f".{pin}({port})")
        lines.append(f"  {cell} u_{cell} ({', '.join(connections)});")
    head = [f"module top ({', '.join(port for _, port in ports)});"]
    head += [f"  {direction} {port};" for direction, port in ports]
    return "\n".join(head + lines + ["endmodule", ""])


@pytest.mark.parametrize("library", LIBRARIES)
def test_power_report_reads_every_cell(library, root, tmp_path):
    path = root / library
    cells = cell_pins(path)
    assert {"whf_celem2_1", "whf_srdnu_1"} <= set(cells)
    (tmp_path / "top.v").write_text(design(cells))
    (tmp_path / "power.tcl").write_text(
        f"read_liberty {path}\nread_verilog top.v\nlink_design top\n"
        "create_clock -name clk -period 2\nset_input_delay 0.1 -clock clk [all_inputs]\n"
        "report_power\n")
    print(f"report_power on {len(cells)} cells of {library}")
    completed = hung.run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], "OpenSTA", tmp_path,
                         cwd=tmp_path, capture_output=True, text=True)
    print(completed.stdout[-1500:], completed.stderr[-1500:])
    assert completed.returncode == 0, f"OpenSTA ended with {completed.returncode}"
    assert "Total" in completed.stdout
