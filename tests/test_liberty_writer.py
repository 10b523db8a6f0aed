# ----------------------------------------------------------------------
# test_liberty_writer.py  Liberty writer, read back by liberty-parser
# ----------------------------------------------------------------------

import pytest
from liberty.parser import parse_liberty

from sorrel import kit
from sorrel.characterise import cells, writer
from sorrel.characterise.header import read_header
from sorrel.characterise.writer import CellModel, Timing, WriterError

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
