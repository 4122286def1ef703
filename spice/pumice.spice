* pumice top level, hand-written
* Net capacitors named CWIRE_ are wire loads between the leaves, estimated before layout.

.subckt pumice VDD VSS CLK SNS_P SNS_N VREF IBIAS THR1 THR0 TRIM3 TRIM2 TRIM1 TRIM0 CAL OUT

* CLOCK
xclkdrv VDD VSS CLK CKI pumice_clkdrv

* THRESHOLD STRING
xladder VDD VSS VREF THR1 THR0 TH_P TH_N pumice_ladder

* LATCH
xlatch VDD VSS CKI SNS_P SNS_N TH_P TH_N TRIM3 TRIM2 TRIM1 TRIM0 CAL IBIAS LAT_P LAT_N
+ pumice_latch

* OUTPUT STAGE
xsrlatch VDD VSS LAT_P LAT_N Q QB pumice_srlatch
xinv Q VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_2

* WIRE LOADS, ESTIMATES
CWIRE_CKI CKI VSS 10f
CWIRE_TH_P TH_P VSS 5f
CWIRE_TH_N TH_N VSS 5f
CWIRE_LAT_P LAT_P VSS 3f
CWIRE_LAT_N LAT_N VSS 3f
CWIRE_Q Q VSS 2f
CWIRE_OUT OUT VSS 2f
CWIRE_SNS_P SNS_P VSS 5f
CWIRE_SNS_N SNS_N VSS 5f

.ends pumice
