* ============================================================================
* dac_drv.sp  -  Bottom-plate drivers of the binary array
* ============================================================================

.subckt dac_drv w4 w3 w2 w1 w0 en vref vdd vss bp4 bp3 bp2 bp1 bp0

* Each plate is pulled up to vref by a transmission gate. Its NMOS has
* vdd - vref of gate drive and carries the settling at ss, 0 C, where the
* PMOS with only vref of drive is near threshold. Both halves and the
* pull-down use long channels, because in this kit a longer channel has the
* lower threshold as well as the better matching.

* ----------------------------------------------------------------------------
* Bit 4, 16C
* ----------------------------------------------------------------------------
* nand of word and enable
XMP4w   nb4   w4    vdd   vdd   sg13_lv_pmos w=2u     l=0.13u ng=1    $ drives about 60 fF of gate
XMP4e   nb4   en    vdd   vdd   sg13_lv_pmos w=2u     l=0.13u ng=1
XMN4w   nb4   w4    x4    vss   sg13_lv_nmos w=2u     l=0.13u ng=1    $ stacked, so as wide as the PMOS
XMN4e   x4    en    vss   vss   sg13_lv_nmos w=2u     l=0.13u ng=1

* gate of the NMOS pull-up
XMI4p   pu4   nb4   vdd   vdd   sg13_lv_pmos w=2u     l=0.13u ng=1    $ about 50 fF of pull-up gate
XMI4n   pu4   nb4   vss   vss   sg13_lv_nmos w=1u     l=0.13u ng=1    $ fast fall ends the crowbar through the pull-down

* plate driver
XMD4u   bp4   pu4   vref  vss   sg13_lv_nmos w=8u     l=0.5u  ng=16   $ 0.5 um a unit, 18 kohm at ss, 0 C with 0.5 V at the source
XMD4p   bp4   nb4   vref  vref  sg13_lv_pmos w=16u    l=0.26u ng=16   $ 1 um a unit, keeps the pull-up on at any vdd
XMD4n   bp4   nb4   vss   vss   sg13_lv_nmos w=2.4u   l=0.26u ng=16   $ 0.15 um a unit, 6 kohm, near the pull-up at tt

* ----------------------------------------------------------------------------
* Bit 3, 8C
* ----------------------------------------------------------------------------
* nand of word and enable
XMP3w   nb3   w3    vdd   vdd   sg13_lv_pmos w=1u     l=0.13u ng=1    $ half the bit 4 load
XMP3e   nb3   en    vdd   vdd   sg13_lv_pmos w=1u     l=0.13u ng=1
XMN3w   nb3   w3    x3    vss   sg13_lv_nmos w=1u     l=0.13u ng=1
XMN3e   x3    en    vss   vss   sg13_lv_nmos w=1u     l=0.13u ng=1

* gate of the NMOS pull-up
XMI3p   pu3   nb3   vdd   vdd   sg13_lv_pmos w=1u     l=0.13u ng=1    $ half the bit 4 load
XMI3n   pu3   nb3   vss   vss   sg13_lv_nmos w=0.5u   l=0.13u ng=1

* plate driver
XMD3u   bp3   pu3   vref  vss   sg13_lv_nmos w=4u     l=0.5u  ng=8    $ 8 units
XMD3p   bp3   nb3   vref  vref  sg13_lv_pmos w=8u     l=0.26u ng=8    $ 8 units
XMD3n   bp3   nb3   vss   vss   sg13_lv_nmos w=1.2u   l=0.26u ng=8    $ 8 units

* ----------------------------------------------------------------------------
* Bit 2, 4C
* ----------------------------------------------------------------------------
* nand of word and enable
XMP2w   nb2   w2    vdd   vdd   sg13_lv_pmos w=0.5u   l=0.13u ng=1    $ small load, keeps en light
XMP2e   nb2   en    vdd   vdd   sg13_lv_pmos w=0.5u   l=0.13u ng=1
XMN2w   nb2   w2    x2    vss   sg13_lv_nmos w=0.5u   l=0.13u ng=1
XMN2e   x2    en    vss   vss   sg13_lv_nmos w=0.5u   l=0.13u ng=1

* gate of the NMOS pull-up
XMI2p   pu2   nb2   vdd   vdd   sg13_lv_pmos w=0.5u   l=0.13u ng=1
XMI2n   pu2   nb2   vss   vss   sg13_lv_nmos w=0.3u   l=0.13u ng=1

* plate driver
XMD2u   bp2   pu2   vref  vss   sg13_lv_nmos w=2u     l=0.5u  ng=4    $ 4 units
XMD2p   bp2   nb2   vref  vref  sg13_lv_pmos w=4u     l=0.26u ng=4    $ 4 units
XMD2n   bp2   nb2   vss   vss   sg13_lv_nmos w=0.6u   l=0.26u ng=4    $ 4 units

* ----------------------------------------------------------------------------
* Bit 1, 2C
* ----------------------------------------------------------------------------
* nand of word and enable
XMP1w   nb1   w1    vdd   vdd   sg13_lv_pmos w=0.5u   l=0.13u ng=1
XMP1e   nb1   en    vdd   vdd   sg13_lv_pmos w=0.5u   l=0.13u ng=1
XMN1w   nb1   w1    x1    vss   sg13_lv_nmos w=0.5u   l=0.13u ng=1
XMN1e   x1    en    vss   vss   sg13_lv_nmos w=0.5u   l=0.13u ng=1

* gate of the NMOS pull-up
XMI1p   pu1   nb1   vdd   vdd   sg13_lv_pmos w=0.5u   l=0.13u ng=1
XMI1n   pu1   nb1   vss   vss   sg13_lv_nmos w=0.3u   l=0.13u ng=1

* plate driver
XMD1u   bp1   pu1   vref  vss   sg13_lv_nmos w=1u     l=0.5u  ng=2    $ 2 units
XMD1p   bp1   nb1   vref  vref  sg13_lv_pmos w=2u     l=0.26u ng=2    $ 2 units
XMD1n   bp1   nb1   vss   vss   sg13_lv_nmos w=0.3u   l=0.26u ng=2    $ 2 units

* ----------------------------------------------------------------------------
* Bit 0, 1C
* ----------------------------------------------------------------------------
* nand of word and enable
XMP0w   nb0   w0    vdd   vdd   sg13_lv_pmos w=0.5u   l=0.13u ng=1
XMP0e   nb0   en    vdd   vdd   sg13_lv_pmos w=0.5u   l=0.13u ng=1
XMN0w   nb0   w0    x0    vss   sg13_lv_nmos w=0.5u   l=0.13u ng=1
XMN0e   x0    en    vss   vss   sg13_lv_nmos w=0.5u   l=0.13u ng=1

* gate of the NMOS pull-up
XMI0p   pu0   nb0   vdd   vdd   sg13_lv_pmos w=0.5u   l=0.13u ng=1
XMI0n   pu0   nb0   vss   vss   sg13_lv_nmos w=0.3u   l=0.13u ng=1

* plate driver
XMD0u   bp0   pu0   vref  vss   sg13_lv_nmos w=0.5u   l=0.5u  ng=1    $ 1 unit, 6.6 kohm at tt with the PMOS
XMD0p   bp0   nb0   vref  vref  sg13_lv_pmos w=1u     l=0.26u ng=1    $ 1 unit
XMD0n   bp0   nb0   vss   vss   sg13_lv_nmos w=0.15u  l=0.26u ng=1    $ 1 unit, 5.7 kohm at tt

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* The five bits sit in a row about 60 um long, the widest first. A gate net
* runs along the fingers of its plate driver.
Cwire_en    en    vss 4.4f     $ estimate, 60 um Metal2 past the five nands
Cwire_nb4   nb4   vss 1.3f     $ estimate, 15 um Metal1 along 32 fingers
Cwire_pu4   pu4   vss 0.9f     $ estimate, 10 um Metal1
Cwire_nb3   nb3   vss 0.7f     $ estimate, 8 um Metal1
Cwire_pu3   pu3   vss 0.5f     $ estimate, 6 um Metal1
Cwire_nb2   nb2   vss 0.4f     $ estimate, 5 um Metal1
Cwire_pu2   pu2   vss 0.4f     $ estimate, 5 um Metal1
Cwire_nb1   nb1   vss 0.4f     $ estimate, 5 um Metal1
Cwire_pu1   pu1   vss 0.4f     $ estimate, 5 um Metal1
Cwire_nb0   nb0   vss 0.4f     $ estimate, 5 um Metal1
Cwire_pu0   pu0   vss 0.4f     $ estimate, 5 um Metal1

.ends dac_drv
