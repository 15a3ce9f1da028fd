No operating point for the model's block runs after the bias gained its power-down
===================================================================================

Once the bias held its power-down level shifter (a cross-coupled pair of hv PMOS over hv NMOS
pull-downs), the hold node run of the model's block runs found no operating point at tt. Gmin and
source stepping failed, the transient operating point stopped with a timestep too small, and the AC
probe then had no VH to read, so ``model_sine`` exited with an error (``signoff sim signoff/goda.toml
model_sine --corner tt``). The level shifter is a latch whose two states are held only by its own
feedback, which the Newton iteration did not settle, as with the synchroniser of clock_gen (failure
note "No operating point for clock_gen at ss after the synchroniser was added").

The decks of the block runs (``model/model_params.py``), the yield deck (``benches/yield.py``) and the
hold node testbench (``benches/hold_node.sp``) now set ``rshunt=1e12``, as the converter testbenches do.
The hold node deck, run by hand on the same run folder with that option, converged in 7 s of CPU and
gave 637 fF to 725 fF on VH, and ``model_sine`` at tt then gave 25.62 dB with a hold node of 703 fF.
