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
