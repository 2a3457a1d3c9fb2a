* detect: the decision path as skarn_core wires it, shared by the offset and phase decks
.include ../spice/bias.sp
.include ../spice/det_pair.sp
.include ../spice/comparator.sp

* --- Supply and reference current, as the chip gives them. Erip, in series with the supply
* source, copies node rip: 0 V here (1 ohm to ground), the baseband's ripple where a deck drives a
* current into rip (benches/ripple.sp)
Vsup vsrc vrip {vdd}
Erip vrip 0 rip 0 1
Rrip rip 0 1
xsup vsrc VDD tb_supply
xiref IREF VDD tb_iref
* --- The VDD pin's decoupling as the macro has it: its own decap (the kit part, as
* skarn_core.sp), and standing in for the stages, their supply decaps behind their 6.8 ohm feeds
* as plain parts with the stage cells' values (4.1 pF direct, 8.1 pF through 6.8 ohm): the kit's
* rppds doubled the deck's time for the same figures (offset at tt within 0.0001 dB). The
* detectors' collector pulses meet this impedance at the pin.
xdcv VDD VSS cap_cmim w=52u l=52u
rri1 VDD vl1 6.8
rri2 VDD vl2 6.8
cd1a vl1 VSS1 4.1p
rd1r vl1 dd1 6.8
cd1b dd1 VSS1 8.1p
cd2a vl2 VSS2 4.1p
rd2r vl2 dd2 6.8
cd2b dd2 VSS2 8.1p

* --- The blocks, wired as in skarn_core.sp
xbias IREF vb1 vb2 vdet ndet pcmp det_en det_enb VDD VSS bias
xdet rfout refin deta detb vdet ndet VDD VSSR VSS det_pair
xcmp deta detb cmp pcmp det_en cmp_clk VDD VSS comparator
xbcm lcmp cmp VDD VSS sg13g2_buf_1
xbde det_en ldeten VDD VSS sg13g2_buf_1
xide det_enb det_en VDD VSS sg13g2_inv_1
* the controller's clock: CLK's 50 MHz through the kit buffer, held high by the kit OR gate
* while det_en = 0, as skarn_core wires it; falling edges (strobes) at 10, 30, 50 ns, ...
Vclk ckp 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
xbck lclk ckp VDD VSS sg13g2_buf_2
xgck cmp_clk lclk det_enb VDD VSS sg13g2_or2_1
* the controller holds det_en high: a logic source through 1 kohm
Vden lden_s 0 {vdd}
Rden lden_s ldeten 1k

* --- The drawn top's straps on each net, beyond the leaves' own capacitance: skarn_core's
* extraction (benches/model.py's strap_loads; cmp_clk from `signoff extract` of the drawn top
* with the clocked comparator), to the nearest fF, held to the extraction of the last signoff run
* by tests/test_deck_straps.py; vb1 and vb2 feed the stages in the macro, here only their straps
* load them
cwv1 vb1 VSS 44f
cwv2 vb2 VSS 45f
cwro rfout VSS 65f
cwrf refin VSS 7f
cwvd vdet VSS 88f
cwnd ndet VSS 65f
cwpc pcmp VSS 43f
cwda deta VSS 42f
cwdb detb VSS 23f
cwde det_en VSS 66f
cwdb2 det_enb VSS 40f
cwcm cmp VSS 45f
cwck cmp_clk VSS 43f
* the controller's input on L_CMP: about 5 fF of gate and wire
xwlc lcmp VSS cparasitic c=5f

* --- The tester's REF source (EMF at gref, the deck's) through 50 ohm, returning to the board's
* ground; the RF node (EMF at grf, the deck's) through 50 ohm into the 50 ohm mixer on VSS2
Rref gref refin 50
Rrf grf rfout 50
Rmix rfout VSS2 50

* --- The chip's ground paths and pads (fixture.sp); RF_IN's pin at rest on its 50 ohm source
xchip nrfin rfout refin VSS1 VSS2 VSSR VSS 0 tb_chip l={lgnd}
rsi nrfin 0 50

* --- Bench current into deta for the comparator's strobed trip (0 in the RF transient): ipre
* until 10.5 ns (the first strobe decides on its side), then itry
.param ipre = 0
.param itry = 0
Iinj 0 deta pwl(0 {ipre} 10.5n {ipre} 10.6n {itry})
