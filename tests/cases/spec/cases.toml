# Committed cases of the spec check (skald.spec.run_cases).  Each one changes
# ONE value and the check must report a problem that names the changed key.
#
# [[spec]]      a copy of spec.toml with `key` set to `value` (written to a
#               temporary file and checked against the real consumers).
# [[consumer]]  the text of one consumer, as the check reads it (`doc` is its
#               label: a repo path, or skald.sta (<corner>), skald.flow
#               sta.tcl, skald.flow platform config.mk, skald.char deck
#               (<corner>), skald.pex script), with the first occurrence of
#               `old` replaced by `new`; the problem must name `key` and `doc`.
# Every spec value has at least one [[spec]] case (run_cases reports any
# value without one as MISSED).

# ---------------------------------------------------------------- corners
[[spec]]
key = "corners.typ.built"
value = false
[[spec]]
key = "corners.typ.section"
value = "mos_ss"
[[spec]]
key = "corners.typ.process"
value = 1.1
[[spec]]
key = "corners.typ.voltage_v"
value = 1.21
[[spec]]
key = "corners.typ.temperature_c"
value = 27.0
[[spec]]
key = "corners.typ.liberty"
value = "skald_typ_1p20V_27C"
[[spec]]
key = "corners.typ.kit_liberty"
value = "sg13g2_stdcell_typ_1p50V_25C.lib"
[[spec]]
key = "corners.typ.rc"
value = "max_c"

[[spec]]
key = "corners.slow.built"
value = false
[[spec]]
key = "corners.slow.section"
value = "mos_sf"
[[spec]]
key = "corners.slow.process"
value = 0.9
[[spec]]
key = "corners.slow.voltage_v"
value = 1.09
[[spec]]
key = "corners.slow.temperature_c"
value = 100.0
[[spec]]
key = "corners.slow.liberty"
value = "skald_ss_1p08V_125C"
[[spec]]
key = "corners.slow.kit_liberty"
value = "sg13g2_stdcell_slow_1p35V_125C.lib"
[[spec]]
key = "corners.slow.rc"
value = "max_c"

[[spec]]
key = "corners.fast.built"
value = true
[[spec]]
key = "corners.fast.section"
value = "mos_fs"
[[spec]]
key = "corners.fast.process"
value = 1.1
[[spec]]
key = "corners.fast.voltage_v"
value = 1.33
[[spec]]
key = "corners.fast.temperature_c"
value = -39.0
[[spec]]
key = "corners.fast.liberty"
value = "skald_ff_1p32V_m40C"
[[spec]]
key = "corners.fast.kit_liberty"
value = "sg13g2_stdcell_fast_1p65V_m40C.lib"

# ---------------------------------------------------------------- RC corners
[[spec]]
key = "rc.nominal.magic_style"
value = "ngspice(hrhc)"
[[spec]]
key = "rc.nominal.orfs_rcx_rules"
value = "IHP_rcx_patterns.rules"

# ---------------------------------------------------------------- flow
[[spec]]
key = "flow.design"
value = "skald_c2_chain"
[[spec]]
key = "flow.verilog"
value = "flow/skald_c2_chain.v"
[[spec]]
key = "flow.sdc"
value = "flow/skald_c2_chain.sdc"
[[spec]]
key = "flow.typ_lib_corner"
value = "slow"
[[spec]]
key = "flow.slow_lib_corner"
value = "typ"
[[spec]]
key = "flow.sta_corner"
value = "slow"

# ---------------------------------------------------------------- SDC, derates
[[spec]]
key = "sdc.clock_name"
value = "clk"
[[spec]]
key = "sdc.clock_virtual"
value = false
[[spec]]
key = "sdc.clock_period_ns"
value = 2.001
[[spec]]
key = "sdc.input_delay_ns"
value = 0.001
[[spec]]
key = "sdc.output_delay_ns"
value = 0.001
[[spec]]
key = "sdc.input_transition_ns"
value = 0.081
[[spec]]
key = "sdc.output_load_pf"
value = 0.0081
[[spec]]
key = "derate.early"
value = 0.95
[[spec]]
key = "derate.late"
value = 1.05

# ---------------------------------------------------------------- library
[[spec]]
key = "limits.max_transition_ns"
value = 0.3
[[spec]]
key = "limits.max_capacitance_pf"
value = 0.03
[[spec]]
key = "tables.slews_ns"
value = [0.02, 0.08, 0.64]
[[spec]]
key = "tables.loads_pf"
value = [0.002, 0.008, 0.064]
[[spec]]
key = "thresholds.input_pct"
value = 45.0
[[spec]]
key = "thresholds.output_pct"
value = 55.0
[[spec]]
key = "thresholds.slew_lower_pct"
value = 10.0
[[spec]]
key = "thresholds.slew_upper_pct"
value = 90.0
[[spec]]
key = "thresholds.slew_derate_from_library"
value = 0.6

# ---------------------------------------------------------------- rings
[[spec]]
key = "ring.stages"
value = 16
[[spec]]
key = "ring.max_model_error_pct"
value = 4.0
[[spec]]
key = "ring.target_fo4"
value = 9.0
[[spec]]
key = "ring.target_corner"
value = "slow"
# the ring proof's other gates: another value than the judging function's, each one;
# and the reader's own gates (a band of zero, a least delay above the greatest)
[[spec]]
key = "balance.level_tol_pct"
value = 5.5
[[spec]]
key = "balance.level_tol_pct"
value = 0
[[spec]]
key = "balance.still_tol_pct"
value = 1.1
[[spec]]
key = "balance.still_tol_pct"
value = 0
[[spec]]
key = "fo4.settle_pct"
value = 11.0
[[spec]]
key = "fo4.settle_pct"
value = 0
[[spec]]
key = "ring.hold_pct"
value = 11.0
[[spec]]
key = "ring.hold_pct"
value = 0
[[spec]]
key = "ring.diffusion_tolerance_pct"
value = 1.1
[[spec]]
key = "ring.bench_min_ps"
value = 21.0
[[spec]]
key = "ring.bench_max_ps"
value = 399.0
[[spec]]
key = "ring.bench_max_ps"
value = 20.0
[[spec]]
key = "ring.bench_rail_diff_pct"
value = 4.9

# ---------------------------------------------------------------- balance
[[spec]]
key = "balance.target_pct"
value = 0.1

# ---------------------------------------------------------------- dual-rail timing
[[spec]]
key = "dual_timing.code_spread_target_pct"
value = 3.0

# ---------------------------------------------------------------- schematic symmetry
[[spec]]
key = "symmetry.codes_pct"
value = 0.6
[[spec]]
key = "symmetry.mirror_dual_pct"
value = 9.0
[[spec]]
key = "symmetry.mirror_stage_pct"
value = 6.0
[[spec]]
key = "symmetry.codes_pct"
value = 0

# ---------------------------------------------------------------- characterizer's levels
[[spec]]
key = "char.level_margin_pct"
value = 9.0
[[spec]]
key = "char.walk_check_pct"
value = 90.0
# a read time past its step's end
[[spec]]
key = "char.walk_check_pct"
value = 100.0
# ---------------------------------------------------------------- independent Liberty check
# a valid set with one point more than the check simulates, and the reader's gates: an
# unknown position, a corner missing, the centre missing, an empty set
[[spec]]
key = "libcheck.table_points"
value = [["first", "first"], ["first", "last"], ["last", "first"], ["last", "last"], ["centre", "centre"], ["first", "centre"]]
[[spec]]
key = "libcheck.table_points"
value = [["first", "first"], ["first", "last"], ["last", "first"], ["last", "last"], ["middle", "middle"]]
[[spec]]
key = "libcheck.table_points"
value = [["first", "first"], ["first", "last"], ["last", "last"], ["centre", "centre"]]
[[spec]]
key = "libcheck.table_points"
value = [["first", "first"], ["first", "last"], ["last", "first"], ["last", "last"]]
[[spec]]
key = "libcheck.table_points"
value = []
# the settled levels and the edge order's threshold: another value than the judging
# function's, each one; and the reader's gate (a low level above the high one)
[[spec]]
key = "libcheck.settled_high_pct"
value = 91.0
[[spec]]
key = "libcheck.settled_low_pct"
value = 9.0
[[spec]]
key = "libcheck.settled_low_pct"
value = 95.0
[[spec]]
key = "libcheck.order_min_pct"
value = 3.1

[[spec]]
key = "ci.central_kinds"
value = ["c-element", "dual-rail"]
# the hang guard of every tool run: another value than skald.tool's, and the reader's
# gates (a guard of zero or less minutes would stop every run)
[[spec]]
key = "ci.tool_guard_minutes"
value = 61
[[spec]]
key = "ci.tool_guard_minutes"
value = 0
[[spec]]
key = "ci.tool_guard_minutes"
value = -1

# ================================================================ consumers
# the block SDC ORFS reads (flow/config.mk SDC_FILE)
[[consumer]]
doc = "flow/skald_block.sdc"
old = "-period 2.0"
new = "-period 2.5"
key = "sdc.clock_period_ns"
[[consumer]]
doc = "flow/skald_block.sdc"
old = "create_clock -name vclk"
new = "create_clock -name clk"
key = "sdc.clock_name"
[[consumer]]
doc = "flow/skald_block.sdc"
old = "-period 2.0"
new = "-period 2.0 [get_ports a0]"
key = "sdc.clock_virtual"
[[consumer]]
doc = "flow/skald_block.sdc"
old = "set_input_delay 0.0"
new = "set_input_delay 0.1"
key = "sdc.input_delay_ns"
[[consumer]]
doc = "flow/skald_block.sdc"
old = "set_output_delay 0.0"
new = "set_output_delay 0.1"
key = "sdc.output_delay_ns"
[[consumer]]
doc = "flow/skald_block.sdc"
old = "set_input_transition 0.08"
new = "set_input_transition 0.1"
key = "sdc.input_transition_ns"
[[consumer]]
doc = "flow/skald_block.sdc"
old = "set_load 0.008"
new = "set_load 0.01"
key = "sdc.output_load_pf"
[[consumer]]
doc = "flow/skald_block.sdc"
old = "set_load"
new = "set_timing_derate -early 0.95\nset_load"
key = "derate.early"
[[consumer]]
doc = "flow/skald_block.sdc"
old = "set_load"
new = "set_timing_derate -late 1.05\nset_load"
key = "derate.late"
[[consumer]]
doc = "flow/skald_block.sdc"
old = "set_load"
new = "set_max_transition 0.5 [current_design]\nset_load"
key = "limits.max_transition_ns"
[[consumer]]
doc = "flow/skald_block.sdc"
old = "set_load"
new = "set_max_delay 1.5 -from [all_inputs] -to [all_outputs]\nset_load"
key = "set_max_delay"

# the flow configuration
[[consumer]]
doc = "flow/config.mk"
old = "DESIGN_NAME = skald_block"
new = "DESIGN_NAME = skald_c2_chain"
key = "flow.design"
[[consumer]]
doc = "flow/config.mk"
old = "SDC_FILE            = $(FLOW_DESIGN_DIR)skald_block.sdc"
new = "SDC_FILE            = $(FLOW_DESIGN_DIR)skald_c2_chain.sdc"
key = "flow.sdc"
[[consumer]]
doc = "flow/config.mk"
old = "VERILOG_FILES       = $(FLOW_DESIGN_DIR)skald_block.v"
new = "VERILOG_FILES       = $(FLOW_DESIGN_DIR)skald_c2_chain.v"
key = "flow.verilog"
[[consumer]]
doc = "flow/config.mk"
old = "export PLACE_DENSITY"
new = "export PWR_NETS_VOLTAGES = VDD 1.32\nexport PLACE_DENSITY"
key = "corners.typ.voltage_v"
[[consumer]]
doc = "skald.flow platform config.mk"
old = "TYP_LIB_FILES = $(PLATFORM_DIR)/lib/skald_typ_1p20V_25C.lib"
new = "TYP_LIB_FILES = $(PLATFORM_DIR)/lib/skald_slow_1p08V_125C.lib"
key = "flow.typ_lib_corner"
[[consumer]]
doc = "skald.flow platform config.mk"
old = "LIB_FILES = $(TYP_LIB_FILES)"
new = "LIB_FILES = $(SLOW_LIB_FILES)"
key = "flow.typ_lib_corner"
[[consumer]]
doc = "skald.flow platform config.mk"
old = "SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/skald_slow_1p08V_125C.lib"
new = "SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/skald_typ_1p20V_25C.lib"
key = "flow.slow_lib_corner"
[[consumer]]
doc = "skald.flow platform config.mk"
old = "PWR_NETS_VOLTAGES ?= VDD 1.2"
new = "PWR_NETS_VOLTAGES ?= VDD 1.08"
key = "corners.typ.voltage_v"
[[consumer]]
doc = "skald.flow platform config.mk"
old = "/rcx_patterns.rules"
new = "/IHP_rcx_patterns.rules"
key = "rc.nominal.orfs_rcx_rules"

# the STA scripts: CI's (skald.sta) and the flow's own
[[consumer]]
doc = "skald.sta (typ)"
old = "set_load 0.008"
new = "set_load 0.01"
key = "sdc.output_load_pf"
[[consumer]]
doc = "skald.sta (typ)"
old = "set_input_transition 0.08"
new = "set_input_transition 0.1"
key = "sdc.input_transition_ns"
[[consumer]]
doc = "skald.sta (typ)"
old = "-period 2"
new = "-period 2.5"
key = "sdc.clock_period_ns"
[[consumer]]
doc = "skald.sta (typ)"
old = "skald_typ_1p20V_25C.lib"
new = "skald_slow_1p08V_125C.lib"
key = "corners.typ.liberty"
[[consumer]]
doc = "skald.sta (slow)"
old = "set_input_delay 0 "
new = "set_input_delay 0.1 "
key = "sdc.input_delay_ns"
[[consumer]]
doc = "skald.sta (slow)"
old = "set_output_delay 0 -clock vclk"
new = "set_output_delay 0 -clock clk"
key = "sdc.clock_name"
[[consumer]]
doc = "skald.sta (slow)"
old = "set_timing_derate -early 1"
new = "set_timing_derate -early 0.95"
key = "derate.early"
[[consumer]]
doc = "skald.sta (slow)"
old = "set_timing_derate -late 1"
new = "set_timing_derate -late 1.05"
key = "derate.late"
[[consumer]]
doc = "skald.flow sta.tcl"
old = "skald_typ_1p20V_25C.lib"
new = "skald_slow_1p08V_125C.lib"
key = "flow.sta_corner"
[[consumer]]
doc = "skald.flow sta.tcl"
old = "link_design skald_block"
new = "link_design skald_c2_chain"
key = "flow.design"
[[consumer]]
doc = "skald.flow sta.tcl"
old = "6_final.sdc"
new = "skald_block.sdc"
key = "flow.sdc"

# the characterizer's ngspice decks and the extraction
[[consumer]]
doc = "skald.char deck (typ)"
old = "mos_tt"
new = "mos_ss"
key = "corners.typ.section"
[[consumer]]
doc = "skald.char deck (typ)"
old = ".temp 25"
new = ".temp 27"
key = "corners.typ.temperature_c"
[[consumer]]
doc = "skald.char deck (slow)"
old = "VVDD vdd 0 1.08"
new = "VVDD vdd 0 1.2"
key = "corners.slow.voltage_v"
[[consumer]]
doc = "skald.char deck (fast)"
old = "mos_ff"
new = "mos_fs"
key = "corners.fast.section"
[[consumer]]
doc = "skald.pex script"
old = "extract style ngspice()"
new = "extract style ngspice(hrhc)"
key = "rc.nominal.magic_style"

# the committed Liberty
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "nom_voltage : 1.2;"
new = "nom_voltage : 1.21;"
key = "corners.typ.voltage_v"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "voltage_map (VDD, 1.2);"
new = "voltage_map (VDD, 1.08);"
key = "corners.typ.voltage_v"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "nom_temperature : 25;"
new = "nom_temperature : 27;"
key = "corners.typ.temperature_c"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "    temperature : 25;"
new = "    temperature : 125;"
key = "corners.typ.temperature_c"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "nom_process : 1;"
new = "nom_process : 1.1;"
key = "corners.typ.process"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "library (skald_typ_1p20V_25C)"
new = "library (skald_typ_1p20V_27C)"
key = "corners.typ.liberty"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "input_threshold_pct_rise : 50;"
new = "input_threshold_pct_rise : 45;"
key = "thresholds.input_pct"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "output_threshold_pct_fall : 50;"
new = "output_threshold_pct_fall : 55;"
key = "thresholds.output_pct"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "slew_lower_threshold_pct_rise : 20;"
new = "slew_lower_threshold_pct_rise : 10;"
key = "thresholds.slew_lower_pct"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "slew_upper_threshold_pct_fall : 80;"
new = "slew_upper_threshold_pct_fall : 90;"
key = "thresholds.slew_upper_pct"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "slew_derate_from_library : 1;"
new = "slew_derate_from_library : 0.6;"
key = "thresholds.slew_derate_from_library"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "max_transition : 0.32;"
new = "max_transition : 0.3;"
key = "limits.max_transition_ns"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "max_capacitance : 0.032;"
new = "max_capacitance : 0.03;"
key = "limits.max_capacitance_pf"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "index_1 (\"0.02, 0.08, 0.32\");"
new = "index_1 (\"0.02, 0.08, 0.64\");"
key = "tables.slews_ns"
[[consumer]]
doc = "lib/skald_typ_1p20V_25C.lib"
old = "index_2 (\"0.002, 0.008, 0.032\");"
new = "index_2 (\"0.002, 0.008, 0.064\");"
key = "tables.loads_pf"
[[consumer]]
doc = "lib/skald_slow_1p08V_125C.lib"
old = "nom_voltage : 1.08;"
new = "nom_voltage : 1.2;"
key = "corners.slow.voltage_v"
[[consumer]]
doc = "lib/skald_slow_1p08V_125C.lib"
old = "nom_temperature : 125;"
new = "nom_temperature : 25;"
key = "corners.slow.temperature_c"
[[consumer]]
doc = "lib/skald_slow_1p08V_125C.lib"
old = "default_operating_conditions : skald_slow_1p08V_125C;"
new = "default_operating_conditions : skald_typ_1p20V_25C;"
key = "corners.slow.liberty"
