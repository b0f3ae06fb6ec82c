"""Start state of the whole-oscillator runs on the drawn and the schematic core"""

from lasrc import bench


def test_schematic_keeps_hierarchical_latch_names(tmp_path):
    netlist = tmp_path / "loop.spice"
    netlist.write_text(".subckt lasrc_loop A B\nXL VDD VSS EN SETB RSTB NA NB PA PB CLK_OUT lasrc_latch\n.ends\n")
    state = bench.start_state(netlist)
    assert state["xdut.xloop.xl.t"] == "{vdd}"
    assert state["xdut.xloop.xl.q"] == 0
    assert "xdut.xloop.xl_t" not in state


def test_extracted_core_uses_flattened_names(tmp_path):
    netlist = tmp_path / "loop.spice"
    netlist.write_text(".subckt lasrc_loop A B\nX1 xl_t xl_q VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    state = bench.start_state(netlist)
    assert state["xdut.xloop.xl_t"] == "{vdd}"
    assert state["xdut.xloop.xl_qb"] == "{vdd}"
    assert state["xdut.xloop.a"] == -0.1
    assert not any("xl." in node for node in state)


def test_missing_netlist_fails(tmp_path):
    try:
        bench.start_state(tmp_path / "absent.spice")
    except FileNotFoundError:
        return
    raise AssertionError("a missing netlist gave a start state")
