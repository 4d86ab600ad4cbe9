* ---------------------------------------------------------------------------
* pad_esd.sp         DQ pad metal and ESD clamps
* ---------------------------------------------------------------------------

.subckt pad_esd pad vddq vss

* ---------------------------------------------------------------------------
* Pad metal
* ---------------------------------------------------------------------------
* 120 fF stands for the pad, bump and top-metal route to the driver. With
* the 15% spread at ss, the driver and clamps, and 30 fF of legs, the pad
* still stays under 200 fF. The kit's cards carry no junction capacitance,
* so the clamps add only their overlap capacitance here.
Cpad         pad  vss   {120f*cfac}

* ---------------------------------------------------------------------------
* Clamps
* ---------------------------------------------------------------------------
* Diode-connected devices, off while the pad stays between the rails
Nclamp_vss   pad  vss   vss   vss   nmos_lvt  l=20n  nfin=256  $ 256 fins: 0.7 mA at 0.3 V below vss, 0.3 uA leakage at ss
Nclamp_vddq  pad  vddq  vddq  vddq  pmos_lvt  l=20n  nfin=256  $ 256 fins: 0.5 mA at 0.3 V above vddq, 0.3 uA leakage at ss

.ends pad_esd
