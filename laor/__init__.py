# ============================================================================
# __init__.py   laor measurement, model and document package
# ============================================================================
"""Python of the laor 915 MHz receive gain stage.

traces         transient traces of an ngspice raw file
twotone        two-tone IIP3 from a transient record
worst          worst-case picker over corners
netlist        include expansion and instance removal
command        entry point and ngspice runs of the command benches
ds_benefit     IIP3 with and without the core PMOS
cancel         IIP3 with the CANCEL pin high and low
replica_loop   loop gain of the NMOS replica
extracted      finger merge of the extracted laor_amp
model          Verilog-A model: block runs, fit, model bench
model_sweep    IIP3 against level and tone spacing from the model
decompose      the model's IM3 taken apart by its terms
budget         receiver cascade allotment and cubic ratio table
datasheet      generated parts of the datasheet and the README table
records        recorded runs too long for CI
"""
