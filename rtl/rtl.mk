RTL_SOURCES := rtl/hulda_ctrl.sv

.PHONY: rtl-bench

rtl-bench:
	sh tb/run_rtl.sh
