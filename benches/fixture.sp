* Bench fixture shared by the decks: what the receiver chip and the tester put around the macro.
.subckt tb_iref out vdd
I1 ng 0 100u
XMa ng ng vdd vdd sg13_lv_pmos w=10u l=1u ng=40 as=116p ad=116p ps=420u pd=420u
XMb out ng vdd vdd sg13_lv_pmos w=10u l=1u ng=40 as=116p ad=116p ps=420u pd=420u
.ends tb_iref
*
* tb_supply: the chip's supply path to the macro's VDD pin: bond wire and pad, 1 nH in
* series with 0.3 ohm. This is the datasheet's maximum supply impedance.
.subckt tb_supply src pin
L1 src m 1n
R1 m pin 0.3
.ends tb_supply
*
* tb_ground: one ground pin's path to the board's ground, where the RF source and the tester's
* REF source return: lgnd (50 pH, the datasheet's condition) in series with 0.02 ohm. The
* stability margin is judged with lgnd = 0.1 nH.
.param lgnd=50p
.subckt tb_ground pin board l=50p
L1 pin m {l}
R1 m board 0.02
.ends tb_ground
*
* tb_chip: the chip around the macro's pins: each ground pin through its own path to the
* board's ground, and the pad beside each RF pin, 60 fF to that pin's ground (the kit's
* bondpad model is an empty placeholder). RF_OUT's load (the mixer, on the same chip) returns
* to VSS2; the benches connect it there.
.subckt tb_chip rf_in rf_out ref_in vss1 vss2 vssr vss board l=50p
xg1 vss1 board tb_ground l={l}
xg2 vss2 board tb_ground l={l}
xgr vssr board tb_ground l={l}
xg0 vss board tb_ground l={l}
Cpi rf_in vss1 60f
Cpo rf_out vss2 60f
Cpr ref_in vssr 60f
.ends tb_chip
