* CAM controller co-simulated in Icarus, with its bridges

.subckt cam_ctrl_cosim
+ CLK WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7
+ WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15 MATCH0 MATCH1 MATCH2 MATCH3
+ MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 DONE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLD0 BLD1 BLD2 BLD3 BLD4
+ BLD5 BLD6 BLD7 BLD8 BLD9 BLD10 BLD11 BLD12 BLD13 BLD14 BLD15 FORCED ADDR0 ADDR1 ADDR2 ADDR3 HIT
+ VDDD VSS

* The bridges are referred to ground and {vddd}, not to the VDDD and VSS pins, so VSS must be
* the ground node of the deck and VDDD carries no current here.

* pins to logic
Ain [
+ CLK WE WADDR3 WADDR2 WADDR1 WADDR0 WDATA15 WDATA14 WDATA13 WDATA12 WDATA11 WDATA10 WDATA9
+ WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0 MATCH15 MATCH14 MATCH13 MATCH12
+ MATCH11 MATCH10 MATCH9 MATCH8 MATCH7 MATCH6 MATCH5 MATCH4 MATCH3 MATCH2 MATCH1 MATCH0 DONE
+ ] [
+ d_CLK d_WE d_WADDR3 d_WADDR2 d_WADDR1 d_WADDR0 d_WDATA15 d_WDATA14 d_WDATA13 d_WDATA12
+ d_WDATA11 d_WDATA10 d_WDATA9 d_WDATA8 d_WDATA7 d_WDATA6 d_WDATA5 d_WDATA4 d_WDATA3 d_WDATA2
+ d_WDATA1 d_WDATA0 d_MATCH15 d_MATCH14 d_MATCH13 d_MATCH12 d_MATCH11 d_MATCH10 d_MATCH9 d_MATCH8
+ d_MATCH7 d_MATCH6 d_MATCH5 d_MATCH4 d_MATCH3 d_MATCH2 d_MATCH1 d_MATCH0 d_DONE
+ ] cam_ctrl_in

* controller, ports in the order of the module, each vector MSB first
Actrl [
+ d_CLK d_WE d_WADDR3 d_WADDR2 d_WADDR1 d_WADDR0 d_WDATA15 d_WDATA14 d_WDATA13 d_WDATA12
+ d_WDATA11 d_WDATA10 d_WDATA9 d_WDATA8 d_WDATA7 d_WDATA6 d_WDATA5 d_WDATA4 d_WDATA3 d_WDATA2
+ d_WDATA1 d_WDATA0 d_MATCH15 d_MATCH14 d_MATCH13 d_MATCH12 d_MATCH11 d_MATCH10 d_MATCH9 d_MATCH8
+ d_MATCH7 d_MATCH6 d_MATCH5 d_MATCH4 d_MATCH3 d_MATCH2 d_MATCH1 d_MATCH0 d_DONE
+ ] [
+ d_WL15 d_WL14 d_WL13 d_WL12 d_WL11 d_WL10 d_WL9 d_WL8 d_WL7 d_WL6 d_WL5 d_WL4 d_WL3 d_WL2 d_WL1
+ d_WL0 d_BLD15 d_BLD14 d_BLD13 d_BLD12 d_BLD11 d_BLD10 d_BLD9 d_BLD8 d_BLD7 d_BLD6 d_BLD5 d_BLD4
+ d_BLD3 d_BLD2 d_BLD1 d_BLD0 d_FORCED d_ADDR3 d_ADDR2 d_ADDR1 d_ADDR0 d_HIT
+ ] cam_ctrl_vvp

* logic to pins
Aout [
+ d_WL15 d_WL14 d_WL13 d_WL12 d_WL11 d_WL10 d_WL9 d_WL8 d_WL7 d_WL6 d_WL5 d_WL4 d_WL3 d_WL2 d_WL1
+ d_WL0 d_BLD15 d_BLD14 d_BLD13 d_BLD12 d_BLD11 d_BLD10 d_BLD9 d_BLD8 d_BLD7 d_BLD6 d_BLD5 d_BLD4
+ d_BLD3 d_BLD2 d_BLD1 d_BLD0 d_FORCED d_ADDR3 d_ADDR2 d_ADDR1 d_ADDR0 d_HIT
+ ] [
+ a_WL15 a_WL14 a_WL13 a_WL12 a_WL11 a_WL10 a_WL9 a_WL8 a_WL7 a_WL6 a_WL5 a_WL4 a_WL3 a_WL2 a_WL1
+ a_WL0 a_BLD15 a_BLD14 a_BLD13 a_BLD12 a_BLD11 a_BLD10 a_BLD9 a_BLD8 a_BLD7 a_BLD6 a_BLD5 a_BLD4
+ a_BLD3 a_BLD2 a_BLD1 a_BLD0 a_FORCED a_ADDR3 a_ADDR2 a_ADDR1 a_ADDR0 a_HIT
+ ] cam_ctrl_out

* standard-cell output resistance
Rout_WL0 a_WL0 WL0 1k
Rout_WL1 a_WL1 WL1 1k
Rout_WL2 a_WL2 WL2 1k
Rout_WL3 a_WL3 WL3 1k
Rout_WL4 a_WL4 WL4 1k
Rout_WL5 a_WL5 WL5 1k
Rout_WL6 a_WL6 WL6 1k
Rout_WL7 a_WL7 WL7 1k
Rout_WL8 a_WL8 WL8 1k
Rout_WL9 a_WL9 WL9 1k
Rout_WL10 a_WL10 WL10 1k
Rout_WL11 a_WL11 WL11 1k
Rout_WL12 a_WL12 WL12 1k
Rout_WL13 a_WL13 WL13 1k
Rout_WL14 a_WL14 WL14 1k
Rout_WL15 a_WL15 WL15 1k
Rout_BLD0 a_BLD0 BLD0 1k
Rout_BLD1 a_BLD1 BLD1 1k
Rout_BLD2 a_BLD2 BLD2 1k
Rout_BLD3 a_BLD3 BLD3 1k
Rout_BLD4 a_BLD4 BLD4 1k
Rout_BLD5 a_BLD5 BLD5 1k
Rout_BLD6 a_BLD6 BLD6 1k
Rout_BLD7 a_BLD7 BLD7 1k
Rout_BLD8 a_BLD8 BLD8 1k
Rout_BLD9 a_BLD9 BLD9 1k
Rout_BLD10 a_BLD10 BLD10 1k
Rout_BLD11 a_BLD11 BLD11 1k
Rout_BLD12 a_BLD12 BLD12 1k
Rout_BLD13 a_BLD13 BLD13 1k
Rout_BLD14 a_BLD14 BLD14 1k
Rout_BLD15 a_BLD15 BLD15 1k
Rout_FORCED a_FORCED FORCED 1k
Rout_ADDR0 a_ADDR0 ADDR0 1k
Rout_ADDR1 a_ADDR1 ADDR1 1k
Rout_ADDR2 a_ADDR2 ADDR2 1k
Rout_ADDR3 a_ADDR3 ADDR3 1k
Rout_HIT a_HIT HIT 1k

* bridges
* The 0.2 ns clock-to-output delay of the standard cells is the d_cosim delay on the model line
* cam_ctrl_vvp, which every deck carries. Inputs between 0.4 and 0.6 vddd read as unknown.
.model cam_ctrl_in adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=10p fall_delay=10p
.model cam_ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p
.ends cam_ctrl_cosim
