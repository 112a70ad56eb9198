# Sourced by the stock flow each time a stage loads the design (PLATFORM_TCL in flow/config.mk)
# Clock reconvergence pessimism removal is off in every stage: see flow/constraint.sdc, which sets it off for the
# project's own timing runs as well. Each stage reads the SDC that the stage before wrote, and write_sdc does not
# carry this setting, so it is made here.
set ::sta_crpr_enabled 0
