* goda: 4-bit flash converter, top level
.include ../build/netlist/ladder.spice
.include ../build/netlist/clock_gen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/goda_logic.spice
.include front_end.spice
.include slice.spice
.include coder.spice
.include sg13g2_stdcell.spice

.subckt goda VIN VREFP VREFN IBIAS CLK RST_N PD D0 D1 D2 D3 VALID DCLK VDD VDDH VSS

* front end
xfront VIN vh trk trkb trkh trkhb VDDH VSS front_end
xclock CLK PD trkh trk trkb rclk latb eval DCLK pds VDD VSS clock_gen
xbias IBIAS vb pds VDD VDDH VSS bias
xladder VREFP VREFN t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 VSS ladder

* comparators
xslice1 vh t1 vb latb c1 cb1 VDDH VDD VSS slice
xslice2 vh t2 vb latb c2 cb2 VDDH VDD VSS slice
xslice3 vh t3 vb latb c3 cb3 VDDH VDD VSS slice
xslice4 vh t4 vb latb c4 cb4 VDDH VDD VSS slice
xslice5 vh t5 vb latb c5 cb5 VDDH VDD VSS slice
xslice6 vh t6 vb latb c6 cb6 VDDH VDD VSS slice
xslice7 vh t7 vb latb c7 cb7 VDDH VDD VSS slice
xslice8 vh t8 vb latb c8 cb8 VDDH VDD VSS slice
xslice9 vh t9 vb latb c9 cb9 VDDH VDD VSS slice
xslice10 vh t10 vb latb c10 cb10 VDDH VDD VSS slice
xslice11 vh t11 vb latb c11 cb11 VDDH VDD VSS slice
xslice12 vh t12 vb latb c12 cb12 VDDH VDD VSS slice
xslice13 vh t13 vb latb c13 cb13 VDDH VDD VSS slice
xslice14 vh t14 vb latb c14 cb14 VDDH VDD VSS slice
xslice15 vh t15 vb latb c15 cb15 VDDH VDD VSS slice

xcoder c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15
+ eval b0 b1 b2 b3 VDD VSS coder

* output logic, synthesised onto kit cells
xlogic rclk RST_N pds b0 b1 b2 b3 D0 D1 D2 D3 VALID VDD VSS goda_logic

.ends goda
