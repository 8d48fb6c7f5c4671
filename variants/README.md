# Scratch netlists for the IF common-mode loop study

These netlists compare the IF common-mode loop with the plain mixer of dd61591 and with resized loads. They are scratch for the sizing tool, not views that `make` rebuilds. `make_loop.py` writes each loop netlist from dd61591's netlist, and the `var_*.toml` files run the project's benches on the others:

    taskset -c 2,3,4 signoff sim variants/var_p1.toml conv --schematic

| Netlist | What changes against dd61591 |
|---|---|
| base/ | nothing (the op bench is variants/op_plain.sp, without the loop's nets) |
| p1/ | loads L=1.10, six MB5 units, so about 1.5 times the RF current |
| p2/ | loads L=0.78, seven MB5 units, about 1.75 times the RF current |
| loop_v1.spice | the loop as committed in design/gilbert_mixer (`make_loop.py OUT`) |
| loop_v2.spice | MA1 and MA2 at W=2 (`input_width=2`) |
| loop_v3.spice | two tail units (`tails=2`) |
| loop_v4.spice | two tails, MA1/MA2 W=2, MA3/MA4 W=6 |
| loop_hi/ | loop_v1 with 32 PMOS units a side and six MB5 units (`pmos_units=32 reference_units=6`) |
