read_db $env(RESULTS)/6_final.odb
read_liberty $env(LIBERTY)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The SPEF is read after the SDC, because a load set later is timed wrongly
# until the SPEF is read again.
read_spef $env(RESULTS)/6_final.spef

# With no timed path the slack is infinite, which run.sh refuses.
puts "setup [worst_slack -max]"
puts "hold [worst_slack -min]"
