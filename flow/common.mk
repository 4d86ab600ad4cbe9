# ------------------------------------------------------------------------------
# common.mk           Stock-flow settings shared by both tops
# ------------------------------------------------------------------------------
export PLATFORM           = asap7

# SystemVerilog in compile order, read by slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(ALDEP_ROOT)/,$(shell grep -v '^ *\#' $(ALDEP_ROOT)/rtl/files.f))

# The kit's default corner is the fast one. Synthesis maps at the slow
# corner; repair runs at slow and fast.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# Repair works to a margin on both checks, so that the slacks stay
# positive after routing, where the wires are longer than estimated.
export HOLD_SLACK_MARGIN  = 15
export SETUP_SLACK_MARGIN = 20

# Per-stage timing reports are left out; the bench times the final layout.
export SKIP_REPORT_METRICS = 1

# The tree's own repair is replaced by post_cts.tcl, which reads the SDC
# again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(ALDEP_ROOT)/flow/post_cts.tcl
export ALDEP_SDC          = $(SDC_FILE)
