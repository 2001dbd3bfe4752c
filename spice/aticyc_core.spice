* ----------------------------------------------------------------------------
* aticyc_core.spice : analog core of the cyclic converter
* ----------------------------------------------------------------------------

.subckt aticyc_core VDDA VSSA VINP VINN VREFP VREFN VCM CLK SLOWQ
+ WATC WATI WAFO WASO WAVI WAAMP WBTC WBTI WBFO WBSO WBVI WBAMP WR HI LO

* residue amplifier
xota   VDDA VSSA INP INN OUTP OUTN CMC VBCM IBIAS ota
xcmfb  VDDA VSSA OUTP OUTN VCM VBCM CMC CM1 CM1B CM2 CM2B cmfb
xbias  VDDA VSSA SLOWQ IBIAS bias

* capacitor pairs
xcap   VSSA TAP TAN TBP TBN SAP FAP SAN FAN SBP FBP SBN FBN caparray
xswa   VDDA VSSA WATC WATI WAFO WASO WAVI WAAMP S1 S3 S4 S5 S6 S7 HI LO
+      VINP VINN VREFP VREFN VCM INP INN OUTP OUTN TAP TAN SAP SAN FAP FAN pairsw
* pair B idles on VCM through its input switches
xswb   VDDA VSSA WBTC WBTI WBFO WBSO WBVI WBAMP S1 S3 S4 S5 S6 S7 HI LO
+      VCM VCM VREFP VREFN VCM INP INN OUTP OUTN TBP TBN SBP SBN FBP FBN pairsw

* unity-feedback reset of cycle 7
xrst   VDDA VSSA WR S3 S4 INP INN OUTP OUTN otareset

* decision
xladder VSSA VREFP VREFN VCM VTHP VTHN refladder
xcmphi VDDA VSSA OUTP OUTN VTHP VTHN STB CHI CHIB comparator
xcmplo VDDA VSSA OUTN OUTP VTHP VTHN STB CLO CLOB comparator

* digit taken at step 7 and held until the next, for the DAC and the
* sequencer alike, so that both always use the same decision
xdig   VDDA VSSA S7 CHI CLO HI LO digitlatch

* timing
xphase VDDA VSSA CLK S1 S3 S4 S5 S6 S7 STB CM1 CM1B CM2 CM2B phasegen

* wire estimates between blocks
cwop   OUTP  VSSA 12f
cwon   OUTN  VSSA 12f
cwip   INP   VSSA 4f
cwin   INN   VSSA 4f
cwchi  CHI   VSSA 3f
cwclo  CLO   VSSA 3f
cwhi   HI    VSSA 6f
cwlo   LO    VSSA 6f
cwstb  STB   VSSA 8f

.ends aticyc_core
