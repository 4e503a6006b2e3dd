* furdrv_trim: 6-bit binary current trim steered between the folding nodes
.subckt furdrv_trim VDD VSS FOLDP FOLDN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBT VCP ENA

* unit cells: copies of the trim reference's cells in furdrv_bias, about 95 nA at tt; 6.3 um2 for one unit's sigma near 2.4 %;
* every unit has its own identical cascode, so all units see the same Vds, and its own instance, so each draws its own mismatch
* bit 5: 32 units
xmu5_01 src5_01 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_01 cas5 VCP src5_01 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_02 src5_02 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_02 cas5 VCP src5_02 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_03 src5_03 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_03 cas5 VCP src5_03 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_04 src5_04 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_04 cas5 VCP src5_04 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_05 src5_05 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_05 cas5 VCP src5_05 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_06 src5_06 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_06 cas5 VCP src5_06 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_07 src5_07 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_07 cas5 VCP src5_07 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_08 src5_08 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_08 cas5 VCP src5_08 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_09 src5_09 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_09 cas5 VCP src5_09 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_10 src5_10 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_10 cas5 VCP src5_10 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_11 src5_11 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_11 cas5 VCP src5_11 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_12 src5_12 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_12 cas5 VCP src5_12 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_13 src5_13 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_13 cas5 VCP src5_13 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_14 src5_14 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_14 cas5 VCP src5_14 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_15 src5_15 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_15 cas5 VCP src5_15 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_16 src5_16 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_16 cas5 VCP src5_16 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_17 src5_17 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_17 cas5 VCP src5_17 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_18 src5_18 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_18 cas5 VCP src5_18 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_19 src5_19 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_19 cas5 VCP src5_19 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_20 src5_20 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_20 cas5 VCP src5_20 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_21 src5_21 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_21 cas5 VCP src5_21 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_22 src5_22 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_22 cas5 VCP src5_22 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_23 src5_23 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_23 cas5 VCP src5_23 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_24 src5_24 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_24 cas5 VCP src5_24 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_25 src5_25 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_25 cas5 VCP src5_25 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_26 src5_26 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_26 cas5 VCP src5_26 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_27 src5_27 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_27 cas5 VCP src5_27 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_28 src5_28 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_28 cas5 VCP src5_28 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_29 src5_29 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_29 cas5 VCP src5_29 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_30 src5_30 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_30 cas5 VCP src5_30 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_31 src5_31 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_31 cas5 VCP src5_31 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5_32 src5_32 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc5_32 cas5 VCP src5_32 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 4: 16 units
xmu4_01 src4_01 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_01 cas4 VCP src4_01 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_02 src4_02 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_02 cas4 VCP src4_02 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_03 src4_03 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_03 cas4 VCP src4_03 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_04 src4_04 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_04 cas4 VCP src4_04 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_05 src4_05 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_05 cas4 VCP src4_05 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_06 src4_06 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_06 cas4 VCP src4_06 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_07 src4_07 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_07 cas4 VCP src4_07 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_08 src4_08 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_08 cas4 VCP src4_08 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_09 src4_09 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_09 cas4 VCP src4_09 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_10 src4_10 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_10 cas4 VCP src4_10 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_11 src4_11 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_11 cas4 VCP src4_11 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_12 src4_12 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_12 cas4 VCP src4_12 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_13 src4_13 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_13 cas4 VCP src4_13 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_14 src4_14 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_14 cas4 VCP src4_14 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_15 src4_15 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_15 cas4 VCP src4_15 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4_16 src4_16 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4_16 cas4 VCP src4_16 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 3: 8 units
xmu3_01 src3_01 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc3_01 cas3 VCP src3_01 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3_02 src3_02 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc3_02 cas3 VCP src3_02 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3_03 src3_03 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc3_03 cas3 VCP src3_03 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3_04 src3_04 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc3_04 cas3 VCP src3_04 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3_05 src3_05 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc3_05 cas3 VCP src3_05 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3_06 src3_06 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc3_06 cas3 VCP src3_06 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3_07 src3_07 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc3_07 cas3 VCP src3_07 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3_08 src3_08 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc3_08 cas3 VCP src3_08 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 2: 4 units
xmu2_01 src2_01 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc2_01 cas2 VCP src2_01 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu2_02 src2_02 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc2_02 cas2 VCP src2_02 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu2_03 src2_03 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc2_03 cas2 VCP src2_03 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu2_04 src2_04 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc2_04 cas2 VCP src2_04 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 1: 2 units
xmu1_01 src1_01 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc1_01 cas1 VCP src1_01 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu1_02 src1_02 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc1_02 cas1 VCP src1_02 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 0: 1 units
xmu0_01 src0_01 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc0_01 cas0 VCP src0_01 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* steering pairs: TRIMk high sends bit k into FOLDP; L=0.35 keeps the off switch's leakage far below I_U
xmsp5 FOLDP bitb5 cas5 VDD sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsn5 FOLDN bit5 cas5 VDD sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp4 FOLDP bitb4 cas4 VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn4 FOLDN bit4 cas4 VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp3 FOLDP bitb3 cas3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn3 FOLDN bit3 cas3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp2 FOLDP bitb2 cas2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsn2 FOLDN bit2 cas2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsp1 FOLDP bitb1 cas1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn1 FOLDN bit1 cas1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp0 FOLDP bitb0 cas0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn0 FOLDN bit0 cas0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local NAND gates: the pins drive only these gates. ENA low opens both switches of every bit,
* so the DAC is cut from the folding nodes and a TRIM pin left floating draws no current.
xmip5_1 bitb5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic sizes; the NMOS pair twice as wide for its stack
xmep5_1 bitb5 ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin5_1 bitb5 TRIM5 nand5_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen5_1 nand5_1 ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmip5_2 bit5 bitb5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmep5_2 bit5 ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin5_2 bit5 bitb5 nand5_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen5_2 nand5_2 ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmip4_1 bitb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmep4_1 bitb4 ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin4_1 bitb4 TRIM4 nand4_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen4_1 nand4_1 ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmip4_2 bit4 bitb4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmep4_2 bit4 ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin4_2 bit4 bitb4 nand4_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen4_2 nand4_2 ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmip3_1 bitb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmep3_1 bitb3 ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin3_1 bitb3 TRIM3 nand3_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen3_1 nand3_1 ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmip3_2 bit3 bitb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmep3_2 bit3 ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin3_2 bit3 bitb3 nand3_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen3_2 nand3_2 ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmip2_1 bitb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmep2_1 bitb2 ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin2_1 bitb2 TRIM2 nand2_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen2_1 nand2_1 ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmip2_2 bit2 bitb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmep2_2 bit2 ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin2_2 bit2 bitb2 nand2_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen2_2 nand2_2 ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmip1_1 bitb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmep1_1 bitb1 ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin1_1 bitb1 TRIM1 nand1_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen1_1 nand1_1 ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmip1_2 bit1 bitb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmep1_2 bit1 ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin1_2 bit1 bitb1 nand1_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen1_2 nand1_2 ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmip0_1 bitb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmep0_1 bitb0 ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin0_1 bitb0 TRIM0 nand0_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen0_1 nand0_1 ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmip0_2 bit0 bitb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmep0_2 bit0 ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin0_2 bit0 bitb0 nand0_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen0_2 nand0_2 ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends furdrv_trim
