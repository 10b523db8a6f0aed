# ----------------------------------------------------------------------
# test_liberty_writer.py  Liberty writer, read back by liberty-parser
# ----------------------------------------------------------------------


import numpy
import opensta
import pytest
from liberty.parser import parse_liberty

from sorrel import kit
from sorrel.characterise import cells, writer
from sorrel.characterise.header import read_header
from sorrel.characterise.writer import CellModel, Power, Timing, WriterError

PICO = """library ("made_up") {
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "ff");
    default_operating_conditions : "hot";
    operating_conditions ("hot") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    voltage_map("VPB", 1.8);
    voltage_map("VNB", 0.0);
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 55.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 40.0;
    output_threshold_pct_rise : 60.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_upper_threshold_pct_rise : 90.0;
}
"""

SLEWS = [5e-12, 50e-12, 1.5e-9]
LOADS = [0.5e-15, 10e-15]


def model():
    cell = cells.cell("inv_1")
    tables = {
        "cell_rise":       [[10e-12, 20e-12], [30e-12, 40e-12], [50e-12, 60e-12]],
        "rise_transition": [[11e-12, 21e-12], [31e-12, 41e-12], [51e-12, 61e-12]],
        "cell_fall":       [[12e-12, 22e-12], [32e-12, 42e-12], [52e-12, -6e-12]],
        "fall_transition": [[13e-12, 23e-12], [33e-12, 43e-12], [53e-12, 63e-12]],
    }
    result = CellModel(cell, 3.7536, [({"A": 0}, 2e-13), ({"A": 1}, 3e-12)],
                       {"A": (2.5e-15, 2.7e-15)}, {"Y": 130e-15})
    result.timings.append(Timing("A", "Y", "negative_unate", SLEWS, LOADS, tables))
    return result


def written(tmp_path, header):
    path = writer.write(tmp_path / "lib" / "sorrel_tt.lib", "sorrel_tt", header, [model()])
    return path, parse_liberty(path.read_text())


def attribute(group, name):
    value = group[name]
    return float(value) if isinstance(value, (int, float)) else str(getattr(value, "value", value)).strip('"')


def test_library_in_kit_units(tmp_path):
    header = read_header(kit.liberty_file("tt"))
    path, library = written(tmp_path, header)
    assert [item.name for item in tmp_path.joinpath("lib").iterdir()] == ["sorrel_tt.lib"]
    assert str(library.args[0]).strip('"') == "sorrel_tt"
    assert attribute(library, "time_unit") == "1ns"
    assert attribute(library, "slew_derate_from_library") == 1.0
    assert attribute(library, "slew_upper_threshold_pct_rise") == 80.0

    cell = library.get_groups("cell")[0]
    assert attribute(cell, "area") == pytest.approx(3.7536)
    leakage = {attribute(group, "when"): attribute(group, "value") for group in cell.get_groups("leakage_power")}
    assert leakage == {"!A": pytest.approx(2e-4), "A": pytest.approx(3e-3)}
    assert attribute(cell, "cell_leakage_power") == pytest.approx(1.6e-3)

    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert attribute(pins["A"], "rise_capacitance") == pytest.approx(0.0025)
    assert attribute(pins["A"], "fall_capacitance") == pytest.approx(0.0027)
    assert attribute(pins["A"], "capacitance") == pytest.approx(0.0026)
    assert attribute(pins["Y"], "max_capacitance") == pytest.approx(0.13)
    for pin in pins.values():
        assert attribute(pin, "related_power_pin") == "VPWR"
        assert attribute(pin, "related_ground_pin") == "VGND"

    pg = {str(group.args[0]).strip('"'): attribute(group, "pg_type") for group in cell.get_groups("pg_pin")}
    assert pg == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    maps = {str(item.value[0]).strip('"'): float(item.value[1]) for item in library.attributes
            if item.name == "voltage_map"}
    assert maps == {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0}

    timing = pins["Y"].get_groups("timing")[0]
    assert attribute(timing, "timing_sense") == "negative_unate"
    assert attribute(timing, "related_pin") == "A"
    fall = timing.get_groups("cell_fall")[0]
    assert fall.get_array("index_1").tolist() == [[0.005, 0.05, 1.5]]
    assert fall.get_array("index_2").tolist() == [[0.0005, 0.01]]
    values = fall.get_array("values")
    assert values[0][1] == pytest.approx(0.022) and values[2][1] == pytest.approx(-0.006)
    rise = timing.get_groups("rise_transition")[0].get_array("values")
    assert rise[1][0] == pytest.approx(0.031)


def test_library_in_made_up_units(tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(PICO)
    header = read_header(path)
    _, library = written(tmp_path, header)
    assert attribute(library, "time_unit") == "1ps"
    assert attribute(library, "input_threshold_pct_rise") == 55.0
    assert attribute(library, "slew_lower_threshold_pct_fall") == 30.0
    cell = library.get_groups("cell")[0]
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert attribute(pins["A"], "rise_capacitance") == pytest.approx(2.5)
    assert attribute(cell, "cell_leakage_power") == pytest.approx(1.6)
    timing = pins["Y"].get_groups("timing")[0]
    rise = timing.get_groups("cell_rise")[0]
    assert rise.get_array("index_1").tolist() == [[5.0, 50.0, 1500.0]]
    assert rise.get_array("values")[1][1] == pytest.approx(40.0)


def test_missing_table_fails(tmp_path):
    header = read_header(kit.liberty_file("tt"))
    broken = model()
    del broken.timings[0].tables["fall_transition"]
    with pytest.raises(WriterError, match="no fall_transition table"):
        writer.library_text("sorrel_tt", header, [broken])


def test_table_that_does_not_fit_its_index_fails():
    header = read_header(kit.liberty_file("tt"))
    broken = model()
    broken.timings[0].tables["cell_rise"] = broken.timings[0].tables["cell_rise"][:2]
    with pytest.raises(WriterError, match="cell_rise does not fit"):
        writer.library_text("sorrel_tt", header, [broken])


def test_value_that_is_not_a_number_fails():
    header = read_header(kit.liberty_file("tt"))
    broken = model()
    broken.timings[0].tables["cell_rise"][0][0] = float("nan")
    with pytest.raises(WriterError, match="cannot be written"):
        writer.library_text("sorrel_tt", header, [broken])


def test_empty_library_fails():
    header = read_header(kit.liberty_file("tt"))
    with pytest.raises(WriterError, match="no cell"):
        writer.library_text("sorrel_tt", header, [])


def test_fixed_point_numbers():
    assert writer.fixed(0.0002056582, 10) == "0.0002056582"
    assert writer.fixed(-0.0066) == "-0.0066"
    assert writer.fixed(1.5) == "1.5"
    assert writer.fixed(-1e-12) == "0.0"


# ----------------------------------------------------------------------
# Internal power
# ----------------------------------------------------------------------

# Energies in joules, every corner its own value
RISE_A = [[1.0e-15, 2.5e-15], [3.0e-15, 4.5e-15], [6.0e-15, 8.0e-15]]
FALL_A = [[-0.4e-15, 0.7e-15], [1.1e-15, 1.9e-15], [2.6e-15, 3.3e-15]]
RISE_B = [[1.2e-15, 2.2e-15], [3.2e-15, 4.2e-15], [5.2e-15, 7.2e-15]]
FALL_B = [[0.3e-15, 0.8e-15], [1.3e-15, 1.8e-15], [2.3e-15, 3.8e-15]]


def nand_model():
    """nand2_1 with both arcs' internal power, A's in its side state B."""
    cell = cells.cell("nand2_1")
    leakage = [(state, (number + 1) * 1e-12) for number, state in enumerate(cell.states())]
    result = CellModel(cell, 3.75, leakage, {"A": (2.3e-15, 2.4e-15), "B": (2.2e-15, 2.5e-15)},
                       {"Y": 100e-15})
    for pin, rise, fall, condition in (("A", RISE_A, FALL_A, "B"), ("B", RISE_B, FALL_B, "")):
        tables = {name: [[(20 + 10 * slew + load) * 1e-12 for load in range(len(LOADS))]
                         for slew in range(len(SLEWS))] for name in writer.TABLES}
        powers = [Power(condition, {"rise_power": rise, "fall_power": fall})]
        result.timings.append(Timing(pin, "Y", "negative_unate", SLEWS, LOADS, tables,
                                     powers=powers))
    return result


def internal_powers(library):
    pins = {str(pin.args[0]).strip('"'): pin for pin in library.get_groups("cell")[0].get_groups("pin")}
    return {attribute(group, "related_pin"): group for group in pins["Y"].get_groups("internal_power")}


def test_internal_power_in_kit_units(tmp_path):
    """Energies of 1 fJ are written as 0.001 in the kit's pF V^2 (pJ), on
    the arc's slew and load index, with a `when` only where one is given."""
    header = read_header(kit.liberty_file("tt"))
    text = writer.library_text("sorrel_tt", header, [nand_model()])
    library = parse_liberty(text)

    templates = library.get_groups("power_lut_template")
    assert [str(group.args[0]) for group in templates] == ["energy_3_2"]
    assert attribute(templates[0], "variable_1") == "input_transition_time"
    assert attribute(templates[0], "variable_2") == "total_output_net_capacitance"

    groups = internal_powers(library)
    assert sorted(groups) == ["A", "B"]
    for pin, rise, fall in (("A", RISE_A, FALL_A), ("B", RISE_B, FALL_B)):
        group = groups[pin]
        assert attribute(group, "related_pg_pin") == "VPWR"
        for name, hand in (("rise_power", rise), ("fall_power", fall)):
            table = group.get_groups(name)[0]
            assert str(table.args[0]) == "energy_3_2"
            assert table.get_array("index_1").tolist() == [[0.005, 0.05, 1.5]]
            assert table.get_array("index_2").tolist() == [[0.0005, 0.01]]
            assert table.get_array("values") == pytest.approx(numpy.array(hand) * 1e12,
                                                              rel=1e-9, abs=0)
    assert attribute(groups["A"], "when") == "B"
    assert groups["B"].get("when") is None
    assert groups["A"].get_groups("rise_power")[0].get_array("values")[0][0] == 0.001


def test_internal_power_in_made_up_units(tmp_path):
    """The same energies in fF V^2 (fJ) and ps."""
    path = tmp_path / "made_up.lib"
    path.write_text(PICO)
    library = parse_liberty(writer.library_text("made_up", read_header(path), [nand_model()]))
    table = internal_powers(library)["A"].get_groups("fall_power")[0]
    assert table.get_array("index_1").tolist() == [[5.0, 50.0, 1500.0]]
    assert table.get_array("values") == pytest.approx(numpy.array(FALL_A) * 1e15, rel=1e-9, abs=0)


def test_power_table_that_does_not_fit_its_index_fails():
    header = read_header(kit.liberty_file("tt"))
    broken = nand_model()
    broken.timings[1].powers[0].tables["rise_power"] = [line[:1] for line in RISE_B]
    with pytest.raises(WriterError, match="B to Y: rise_power does not fit its index"):
        writer.library_text("sorrel_tt", header, [broken])


def test_missing_power_table_fails():
    header = read_header(kit.liberty_file("tt"))
    broken = nand_model()
    del broken.timings[0].powers[0].tables["fall_power"]
    with pytest.raises(WriterError, match="A to Y: no fall_power table"):
        writer.library_text("sorrel_tt", header, [broken])


def test_power_that_is_not_a_number_fails():
    header = read_header(kit.liberty_file("tt"))
    broken = nand_model()
    broken.timings[0].powers[0].tables["rise_power"] = [[float("nan"), 1e-15]] + RISE_A[1:]
    with pytest.raises(WriterError, match="cannot be written"):
        writer.library_text("sorrel_tt", header, [broken])


def test_opensta_reads_internal_power_without_a_warning(tmp_path):
    header = read_header(kit.liberty_file("tt"))
    path = writer.write(tmp_path / "sorrel_tt.lib", "sorrel_tt", header, [nand_model(), model()])
    assert opensta.warnings_of(path) == []
