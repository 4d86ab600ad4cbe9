# ---------------------------------------------------------------------------
# plan.py            Cases of the logic bench and the runs that hold them
# ---------------------------------------------------------------------------

# lane model parameters at tt and ss, and the lane bench's ss model with the
# slicer's simulated noise, relative to the project's root
PARAMS       = "tests/cases/lane_model_tt.json"
SS_PARAMS    = "tests/cases/lane_model_ss.json"
NOISE_PARAMS = "tests/cases/lane_model_ss_noise.json"

# cocotb test: the cases it gives a verdict on, in order
TESTS = {
    "run_nominal":     ["nominal_byte", "error_bursts", "window_edges", "retrack_traffic", "supply_step",
                        "timeout_step6", "restart_after_timeout"],
    "run_offsets":     ["opposite_offsets", "check_prbs7", "check_prbs15", "scan_points"],
    "run_ss_byte":     ["byte_offsets_ss", "bit_slips"],
    "run_eye_edge":    ["eye_near_zero", "timeout_step5"],
    "run_stuck":       ["stuck_slicers"],
    "run_calibration": ["cal_out_of_range", "cal_crossings", "timeout_step1", "timeout_step2"],
    "run_timeout3":    ["timeout_step3"],
    "run_timeout4":    ["timeout_step4"],
    "run_noise_ss":    ["noise_ss_byte"],
}

CASES = [name for names in TESTS.values() for name in names]

# The tests run in three Icarus processes side by side, each test in one of
# them. The groups balance the tests' run times, as cocotb's results files of
# one logic bench run gave them (nominal with the restart 106 s, offsets 48,
# about 55 with the check-mode and scan cases, ss byte 47, noise ss 43, eye
# edge 40, stuck 30, timeout4 26, timeout3 20, calibration 10), so the bench
# takes about a third of its CPU time on the clock. The ss byte reads the slips that the offsets run found, so both
# share a process.
GROUPS = [
    ["run_nominal"],
    ["run_offsets", "run_ss_byte", "run_timeout3"],
    ["run_eye_edge", "run_stuck", "run_timeout4", "run_calibration", "run_noise_ss"],
]
