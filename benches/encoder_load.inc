* Device sizes typed from the kit's sg13g2_nand2_1 (input A) and sg13g2_dfrbpq_1 (CLK). Each load
* is one inverter of the summed width of the inputs it stands for, on a supply of its own, so a
* bench can leave the cells' own current out of the macro's.

* THERM LINE
* three NAND inputs, one for the majority gate of the line's own position and one for each neighbour
.subckt encoder_therm_load therm vddload vss
xmp y therm vddload vddload sg13_lv_pmos w=3.36u l=0.13u ng=3 as=1.142p ad=1.142p ps=8.76u pd=8.76u
xmn y therm vss vss sg13_lv_nmos w=2.22u l=0.13u ng=3 as=0.755p ad=0.755p ps=6.48u pd=6.48u
* the three cells' series NMOS and the gates they drive
cnext y vss 9f
* about 100 um of wire from the slice column to the encoder
cwire therm vss 20f
.ends encoder_therm_load

* DCLK LINE
* four flops, one for each CODE bit: the CLK inverter, then the clkneg node with the second
* inverter and the pass gates it drives
.subckt encoder_dclk_load dclk vddload vss
xmp1 clkneg dclk vddload vddload sg13_lv_pmos w=4.48u l=0.13u ng=4 as=1.523p ad=1.523p ps=11.68u pd=11.68u
xmn1 clkneg dclk vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 as=1.006p ad=1.006p ps=8.64u pd=8.64u
xmp2 clkpos clkneg vddload vddload sg13_lv_pmos w=4.48u l=0.13u ng=4 as=1.523p ad=1.523p ps=11.68u pd=11.68u
xmn2 clkpos clkneg vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 as=1.006p ad=1.006p ps=8.64u pd=8.64u
cpass clkneg vss 10f
cpassb clkpos vss 10f
cwire dclk vss 30f
.ends encoder_dclk_load
