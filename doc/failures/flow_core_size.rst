Flow stopped at the power grid
==============================

The first run of ``flow/run.sh`` sized the core by a utilization of 20 %. goda_logic has seven cells
(301 um2 after synthesis), so this gave a core about 39 um wide, and the stock power grid of the
platform stopped the flow at the floorplan with PDN-0185: its TopMetal1 straps start 13.6 um into the
core and need 40 um beyond that.

The configuration now gives the die (100 um by 100 um) and the core (60 um by 60 um) directly, which
leaves room for the straps inside the core ring. The run then completed with no routed violation.
