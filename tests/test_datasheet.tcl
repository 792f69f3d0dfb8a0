# ============================================================================
#  test_datasheet.tcl    datasheet generator and the figures files
# ============================================================================

proc kit_typical {} {
    return [file join [jeml::tools::kit] libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
}

# ---- committed views -----------------------------------------------------------

check datasheet/committed-equals-generated {
    set out [work_path datasheet ecl_buf_1.rst]
    jeml::datasheet::write ecl_buf_1 [repo_path lib] $out [jeml::tools::kit]
    expect_equal [read_text $out] [read_text [repo_path doc datasheet ecl_buf_1.rst]] "doc/datasheet/ecl_buf_1.rst"
}

# The figures files have no [[rebuilt]] entry of their own, so they are held
# to the same 1 % here.
check datasheet/figures-rebuilt {
    foreach corner {tt ss} {
        set committed [jeml::datasheet::read_figures [repo_path lib jeml_ecl_$corner.csv]]
        set built [jeml::datasheet::read_figures [repo_path build lib jeml_ecl_$corner.csv]]
        expect_equal [lsort [dict keys $built]] [lsort [dict keys $committed]] "cells at $corner"
        dict for {cell figures} $committed {
            dict for {figure value} $figures {
                set again [dict get $built $cell $figure]
                expect_true [expr {abs($again - $value) <= 0.01 * abs($value)}] "$cell $figure at $corner: $again against $value"
            }
        }
    }
}

# ---- figures files --------------------------------------------------------------

check datasheet/read-figures {
    set figures [jeml::datasheet::read_figures [repo_path lib jeml_ecl_tt.csv]]
    expect_true [expr {abs([dict get $figures ecl_buf_1 swing] - 0.400) < 0.01}] "tt swing near 0.400 V"
}

fails datasheet/figures-missing {
    jeml::datasheet::read_figures [repo_path tests cases datasheet no_such.csv]
} {figures file '*no_such.csv' cannot be read}

fails datasheet/figures-garbled {
    jeml::datasheet::read_figures [repo_path tests cases datasheet garbled.csv]
} {figures file '*garbled.csv' has a garbled line 'ecl_buf_1,swing,0.4000'}

fails datasheet/figures-no-header {
    jeml::datasheet::read_figures [repo_path tests cases datasheet no_header.csv]
} {figures file '*no_header.csv' has a garbled line *}

# ---- kit library ----------------------------------------------------------------

check datasheet/kit-buffer {
    set data [jeml::datasheet::kit_cell [kit_typical] sg13g2_buf_1]
    expect_near [dict get $data capacitance] 0.00226339 1e-9 "pin A capacitance"
    expect_near [jeml::libread::lookup [dict get $data cell_rise] 0.0186 0.001] 0.0497009 1e-9 "first cell_rise entry"
}

fails datasheet/kit-cell-missing {
    jeml::datasheet::kit_cell [kit_typical] sg13g2_nokit_1
} {kit library '*' has no cell sg13g2_nokit_1}

fails datasheet/cell-missing {
    jeml::datasheet::write ecl_nocell_1 [repo_path lib] [work_path datasheet nocell.rst] [jeml::tools::kit]
} {lib/jeml_ecl_tt.lib has no cell ecl_nocell_1}
