# Power-down current read from a settling transient

The first power-down bench ramped the supply with PD already high and read the supply current 5 to 6 us later. It gave 1.12 uA at tt, over the 1 uA that the part may draw. Almost all of it was MP1's drain current (0.97 uA), while MN1 carried 1.2 nA and the bias cell 2.5 nA. With MN1 off, MP1 works as a diode from VDD to Y, and through RF it keeps charging RFIN, CX and the 100 pF block in subthreshold. That current falls only as the inverse of time (about C nVt / t), so at 5 us it still read 0.6 uA or more and at 100 us it would still read tens of nanoamperes.

The bench now takes the current from the operating point with the supply up and PD high. In power-down every bias node is switched to a rail (VP and IPB to VDD, VN, SU, INB, VBC and VBF to VSS), so the reference has a single state and the operating point is the state that the part reaches. It reads 7.8 nA at tt, 0.3 nA at ss_cold, 4.5 nA at ff_cold, 34 nA at ss_hot and 1.67 uA at ff_hot (`signoff sim signoff/carrune.toml powerdown` at each corner, schematic bias cell and extracted core). The hot corners are held to 3 uA, the off current of the core's 1220 um of low-threshold NMOS at the kit's ff, 85 C figure of 2.5 nA/um.

The charging of the block is real, and it shows in the shut-down row instead: 1 us after PD rises the supply still draws 6.5 to 8.4 uA over the five corners (`wakeup` bench), most of it MP1 lifting RFIN towards VDD.
