rtl/aldep_pkg.sv
rtl/sync2.sv
rtl/rst_sync.sv
rtl/prbs_gen.sv
rtl/ser16to8.sv
rtl/swing_cal.sv
rtl/dev_top.sv
rtl/des8to16.sv
rtl/prbs_check.sv
rtl/rx_ctrl.sv
rtl/vref_track.sv
rtl/eye_train.sv
rtl/train_seq.sv
rtl/regs.sv
rtl/ctl_top.sv
