* ----------------------------------------------------------------------------
* ctrl.spice: input latches and access phase generator
* ----------------------------------------------------------------------------
*
* The latches stay closed until DWL and the row enable are low, not just
* until CLK falls, so the next cycle's WE, A and D cannot reach the decoder,
* the write drivers or the timer enable while a word line of this cycle is
* still high.

.subckt ctrl CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DWL ROWEN PCB WLEN WEN RDEN BIASEN WEL
+ AL0 AL1 AL2 AL3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ VDD VSS

* ----------------------------------------------------------------------------
* Hold window: CLK, DWL or the timer's row enable high
* ----------------------------------------------------------------------------

* ROWEN falls only after the predecoded lines have taken every row down, so
* holding on it keeps PCB high until no word line can be open.
* or3_4: six latch gates, the data latch enable and the PCB buffer input
xhold   CLK DWL ROWEN VSS VSS VDD VDD HOLD  sky130_fd_sc_hd__or3_4
* buf_6: 48 precharge gates and sixteen column shares of wire, about 0.16 pF
xpcb    HOLD VSS VSS VDD VDD PCB      sky130_fd_sc_hd__buf_6

* The data latches open only while WE is high at the pin, so a read does
* not clock them. Their last write value stays on DIN, where only the
* disabled write stacks see it. DEN is one NOR stage behind HOLD, so with
* WE held high D must hold 4 ps longer than A at ss (0.220 against
* 0.216 ns), and a D change inside that stage's delay leaves its latch
* metastable.
* nor2b_2: sixteen latch gates
xldgate HOLD WE VSS VSS VDD VDD DEN sky130_fd_sc_hd__nor2b_2

* ----------------------------------------------------------------------------
* Input latches, transparent while HOLD is low, data latches while DEN is high
* ----------------------------------------------------------------------------

xlce    CE  HOLD  VSS VSS VDD VDD CEL   sky130_fd_sc_hd__dlxtn_1
xlwe    WE  HOLD  VSS VSS VDD VDD WEL   sky130_fd_sc_hd__dlxtn_1
xla0    A0  HOLD  VSS VSS VDD VDD AL0   sky130_fd_sc_hd__dlxtn_1
xla1    A1  HOLD  VSS VSS VDD VDD AL1   sky130_fd_sc_hd__dlxtn_1
xla2    A2  HOLD  VSS VSS VDD VDD AL2   sky130_fd_sc_hd__dlxtn_1
xla3    A3  HOLD  VSS VSS VDD VDD AL3   sky130_fd_sc_hd__dlxtn_1
xld0    D0  DEN   VSS VSS VDD VDD DIN0  sky130_fd_sc_hd__dlxtp_1
xld1    D1  DEN   VSS VSS VDD VDD DIN1  sky130_fd_sc_hd__dlxtp_1
xld2    D2  DEN   VSS VSS VDD VDD DIN2  sky130_fd_sc_hd__dlxtp_1
xld3    D3  DEN   VSS VSS VDD VDD DIN3  sky130_fd_sc_hd__dlxtp_1
xld4    D4  DEN   VSS VSS VDD VDD DIN4  sky130_fd_sc_hd__dlxtp_1
xld5    D5  DEN   VSS VSS VDD VDD DIN5  sky130_fd_sc_hd__dlxtp_1
xld6    D6  DEN   VSS VSS VDD VDD DIN6  sky130_fd_sc_hd__dlxtp_1
xld7    D7  DEN   VSS VSS VDD VDD DIN7  sky130_fd_sc_hd__dlxtp_1
xld8    D8  DEN   VSS VSS VDD VDD DIN8  sky130_fd_sc_hd__dlxtp_1
xld9    D9  DEN   VSS VSS VDD VDD DIN9  sky130_fd_sc_hd__dlxtp_1
xld10   D10 DEN   VSS VSS VDD VDD DIN10 sky130_fd_sc_hd__dlxtp_1
xld11   D11 DEN   VSS VSS VDD VDD DIN11 sky130_fd_sc_hd__dlxtp_1
xld12   D12 DEN   VSS VSS VDD VDD DIN12 sky130_fd_sc_hd__dlxtp_1
xld13   D13 DEN   VSS VSS VDD VDD DIN13 sky130_fd_sc_hd__dlxtp_1
xld14   D14 DEN   VSS VSS VDD VDD DIN14 sky130_fd_sc_hd__dlxtp_1
xld15   D15 DEN   VSS VSS VDD VDD DIN15 sky130_fd_sc_hd__dlxtp_1

* ----------------------------------------------------------------------------
* Access phases
* ----------------------------------------------------------------------------

* WLEN waits for PCB itself, so the word lines never open onto a bit line
* that is still being pulled up. It falls straight from CLK.
* and3_4: five predecode nand3 inputs and the enables below
xwlen   CLK CEL PCB VSS VSS VDD VDD WLEN sky130_fd_sc_hd__and3_4

* and2_4 into buf_8: 32 write-stack gates of the sixteen columns and the
* drawn WEN wire, about 0.25 pF. WEN switches in writes only.
xwen    WLEN WEL VSS VSS VDD VDD WENI   sky130_fd_sc_hd__and2_4
xwenbuf WENI VSS VSS VDD VDD WEN        sky130_fd_sc_hd__buf_8

* The timer enable follows PCB, not WLEN, so SE falls only after the
* precharge has started. The sense inputs, isolated while SE is high, then
* reconnect to bit lines that the precharge holds.
* and2b_1: timer enable only, one light input
xrden   WEL PCB VSS VSS VDD VDD RDEN    sky130_fd_sc_hd__and2b_1

* The timer's bias starts with the high phase, in reads and writes, so it
* has settled before the dummy predecode line starts the row copy.
xbiasn  CLK CEL BIASENN VDD VSS  nand2
xbias   BIASENN BIASEN VDD VSS   inv

.ends ctrl
