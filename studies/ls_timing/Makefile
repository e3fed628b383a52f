# One timed 60 GHz large-signal point of t_wilson_bias's device set (design review DR-18).
# Not run in CI. Needs `make` at the top first (build/netlist/t_wilson_bias.spice).
# The kit's OSDI models are loaded from a .spiceinit written into build/ (nothing of the kit copied here).
PDK_ROOT ?= /opt/pdk
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
B := ../../build/study_ls_timing

ls_point.out: ls_point.sp ../../build/netlist/t_wilson_bias.spice
	mkdir -p $(B)
	printf 'osdi %s\nosdi %s\n' $(OSDI)/psp103.osdi $(OSDI)/r3_cmc.osdi > $(B)/.spiceinit
	SPICE_USERINIT_DIR=$(abspath $(B)) /usr/bin/time -v ngspice -b ls_point.sp > $@ 2> ls_point.time
	grep -E "t_end_ns|Total analysis time" $@
	grep -E "User time|Elapsed" ls_point.time
