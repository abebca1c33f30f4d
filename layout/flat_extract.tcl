# Devices and connectivity of the flattened core, for the matching tests.
# Run in the output folder, with LAYOUT_GDS naming the core's GDS.
gds flatten true
gds read $env(LAYOUT_GDS)
load sr_integrator
flatten flat
load flat
extract do local
extract no capacitance
extract no resistance
extract all
quit -noprompt
