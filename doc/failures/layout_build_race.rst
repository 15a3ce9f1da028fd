Fault builds that broke each other
==================================

In a CI run the builds of the faults ladder_segment and substrate_ties both stopped in ``make layout``
with a missing file, ``/tmp/via_stack_code_pre.py`` in one and ``/tmp/bondpad_code_pre.py`` in the other.
Sign-off builds the faults' copies at the same time, and the kit's PCell library writes each preprocessed
PCell module under the temporary folder by a fixed name, loads it and deletes it, so one copy deleted the
file that another was about to load. ``make layout`` now gives KLayout a temporary folder of its own
inside the copy's build folder (TMPDIR). Three copies of the project then built their layouts together
without error.

The model testbench of the same run stopped as well, because its converter deck met goda_logic, which was
missing from the testbench's cell list after the output logic replaced the kit flip-flops. The cell is now
listed.
