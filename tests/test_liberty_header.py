# ----------------------------------------------------------------------
# test_liberty_header.py  Reading the header of a Liberty file
# ----------------------------------------------------------------------

import pytest

from sorrel import kit
from sorrel.characterise.header import HeaderError, check_corner, read_header

# Every value differs from the kit's header at tt.
MADE_UP = """library ("made_up_ff_100C_1v50") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit(1.0, "ff");
    default_operating_conditions : "ff_100C_1v50";
    operating_conditions ("ff_100C_1v50") {
        voltage : 1500.0;
        process : 0.9;
        temperature : 100.0;
    }
    voltage_map("VPWR", 1500.0);
    voltage_map("VGND", 0.0);
    voltage_map("VPB", 1450.0);
    voltage_map("VNB", 0.0);
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 55.0;
    nom_process : 0.9;
    nom_temperature : 100.0;
    nom_voltage : 1500.0;
    output_threshold_pct_fall : 40.0;
    output_threshold_pct_rise : 60.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 30.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_upper_threshold_pct_rise : 90.0;
    cell ("made_up_inv") {
        area : 1.0;
    }
}
"""


def write(tmp_path, text):
    path = tmp_path / "made_up.lib"
    path.write_text(text)
    return path


def test_made_up_header_is_read(tmp_path):
    header = read_header(write(tmp_path, MADE_UP))
    assert header.units["time_unit"] == "1ps" and header.scale["time_unit"] == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert header.scale["voltage_unit"] == pytest.approx(1e-3)
    assert header.scale["current_unit"] == pytest.approx(1e-6)
    assert header.scale["leakage_power_unit"] == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert header.scale["pulling_resistance_unit"] == pytest.approx(1.0)
    assert header.capacitive_load_unit == (1.0, "ff") and header.capacitance_scale == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert header.thresholds["input_threshold_pct_rise"] == 55.0
    assert header.thresholds["input_threshold_pct_fall"] == 45.0
    assert header.thresholds["output_threshold_pct_rise"] == 60.0
    assert header.thresholds["output_threshold_pct_fall"] == 40.0
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 10.0
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 90.0
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 30.0
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 70.0
    assert header.operating_conditions == "ff_100C_1v50"
    assert header.voltage == 1.5 and header.temperature == 100.0 and header.conditions["process"] == 0.9
    assert header.voltage_map == {"VPWR": 1500.0, "VGND": 0.0, "VPB": 1450.0, "VNB": 0.0}
    assert header.supply("VPB") == pytest.approx(1.45)
    assert header.nominal == {"nom_process": 0.9, "nom_temperature": 100.0, "nom_voltage": 1500.0}


def test_made_up_header_converts_to_its_units(tmp_path):
    header = read_header(write(tmp_path, MADE_UP))
    assert header.time(25e-12) == pytest.approx(25.0, rel=1e-6, abs=0)
    assert header.capacitance(2e-15) == pytest.approx(2.0, rel=1e-6, abs=0)
    assert header.power(3e-12) == pytest.approx(3.0, rel=1e-6, abs=0)


def test_kit_header_at_tt():
    header = read_header(kit.liberty_file("tt"))
    assert header.scale["time_unit"] == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert header.capacitance_scale == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert header.fraction("input_threshold_pct_rise") == 0.5
    assert header.fraction("slew_lower_threshold_pct_fall") == 0.2
    assert header.fraction("slew_upper_threshold_pct_rise") == 0.8
    assert header.voltage == 1.8 and header.temperature == 25.0
    check_corner(header, kit.corner("tt"))


def test_header_of_another_corner_is_refused(tmp_path):
    header = read_header(write(tmp_path, MADE_UP))
    with pytest.raises(HeaderError, match="voltage 1.5 V, corner tt is 1.8 V"):
        check_corner(header, kit.corner("tt"))


@pytest.mark.parametrize("attribute", ["time_unit", "slew_upper_threshold_pct_rise",
                                       "nom_voltage", "voltage_map"])
def test_missing_attribute_fails(tmp_path, attribute):
    text = "\n".join(line for line in MADE_UP.splitlines() if attribute not in line)
    with pytest.raises(HeaderError, match=attribute):
        read_header(write(tmp_path, text))


def test_missing_operating_conditions_fail(tmp_path):
    text = MADE_UP.replace('operating_conditions ("ff_100C_1v50")', 'operating_conditions ("other")')
    with pytest.raises(HeaderError, match="no operating_conditions group named ff_100C_1v50"):
        read_header(write(tmp_path, text))


def test_garbled_header_fails(tmp_path):
    text = MADE_UP.replace("time_unit : \"1ps\";", "time_unit : \"1ps\" {")
    with pytest.raises(HeaderError, match="does not parse"):
        read_header(write(tmp_path, text))


def test_garbled_unit_fails(tmp_path):
    with pytest.raises(HeaderError, match="'1 parsec' is not a unit"):
        read_header(write(tmp_path, MADE_UP.replace('"1ps"', '"1 parsec"')))


def test_threshold_out_of_range_fails(tmp_path):
    text = MADE_UP.replace("slew_upper_threshold_pct_rise : 90.0", "slew_upper_threshold_pct_rise : 190.0")
    with pytest.raises(HeaderError, match="not a percentage"):
        read_header(write(tmp_path, text))


def test_slew_thresholds_out_of_order_fail(tmp_path):
    text = MADE_UP.replace("slew_lower_threshold_pct_fall : 30.0", "slew_lower_threshold_pct_fall : 75.0")
    with pytest.raises(HeaderError, match="fall edge are not in order"):
        read_header(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(HeaderError, match="not found"):
        read_header(tmp_path / "nokit.lib")


# ----------------------------------------------------------------------
# Header ending in a group
# ----------------------------------------------------------------------

def test_header_whose_last_group_closes_before_the_first_cell(tmp_path):
    """The template's closing brace stays, with a cell after it and with
    none."""
    from sorrel.characterise.header import header_text
    head = ('library (made_up) {\n  time_unit : "1ns";\n'
            '  power_lut_template (hidden_2) {\n    variable_1 : input_transition_time;\n'
            '    index_1 ("1, 2");\n  }\n')
    with_cell = tmp_path / "with_cell.lib"
    with_cell.write_text(head + '\n  cell ("a") {\n    area : 1.0;\n  }\n}\n')
    without = tmp_path / "without.lib"
    without.write_text(head + "}\n")
    for path in (with_cell, without):
        text = header_text(path)
        assert text.count("{") == text.count("}") == 2
        assert text.endswith("  }\n}\n")


def test_corner_header_is_the_kit_header_checked_against_its_corner():
    from sorrel.characterise.header import corner_header
    assert corner_header("tt").voltage == pytest.approx(1.8, rel=1e-12, abs=0)
    with pytest.raises(kit.KitError, match="nokit"):
        corner_header("nokit")
