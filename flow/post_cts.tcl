# After the clock tree: the ripple clocks of flow/constraint.sdc, then the timing repair that CTS skipped
# With both corners in one session, a ripple stage takes the slow corner's latency up to its source at the fast one
# too, so the repair sees hold misses on the ripple paths that each corner alone does not have. They take more hold
# buffers than the default cap of the repair allows.
set ::clock_tree_built 1
read_sdc $::env(STACKCAP_SDC)
estimate_parasitics -placement
repair_timing_helper -max_buffer_percent 50
detailed_placement
check_placement -verbose
