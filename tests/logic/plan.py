# ---------------------------------------------------------------------------
# plan.py            Cases of the logic bench and the runs that hold them
# ---------------------------------------------------------------------------

# lane model parameters at tt, relative to the project's root
PARAMS = "tests/cases/lane_model_tt.json"

# cocotb test: the cases it gives a verdict on, in order
TESTS = {
    "run_nominal":     ["nominal_byte", "error_bursts", "retrack_traffic", "supply_step"],
    "run_offsets":     ["opposite_offsets"],
    "run_ss_byte":     ["byte_offsets_ss", "bit_slips"],
    "run_eye_edge":    ["eye_near_zero", "timeout_step5"],
    "run_stuck":       ["stuck_slicers"],
    "run_calibration": ["cal_out_of_range", "cal_crossings", "timeout_step1", "timeout_step2"],
    "run_timeout3":    ["timeout_step3"],
    "run_timeout4":    ["timeout_step4"],
}

CASES = [name for names in TESTS.values() for name in names]
