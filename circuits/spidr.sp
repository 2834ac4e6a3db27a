.subckt spidr INP INN VREFP VREFN VCM IBIAS CLK RSTN BS AVDD AVSS DVDD DVSS

* bias lines
xbias IBIAS vbp vcp vcn vbn vcmi AVDD AVSS bias

* phases and dac gating
xclkgen CLK RSTN y yb p1 p1b p1d p1db p2 p2b p2d p2db pc dp dpb dn dnb rst rstb DVDD DVSS clkgen

* loop filter
xint1 INP INN out1p out1n vg1p vg1n VREFP VREFN VCM vcmi vbp vcp vcn vbn
+ p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb AVDD AVSS int1
xint2 out1p out1n out2p out2n vg2p vg2n VREFP VREFN VCM vcmi vbp vcp vcn vbn
+ p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb AVDD AVSS int2

* quantizer
xquant out2p out2n pc RSTN y yb BS DVDD DVSS quant

* routing between blocks
cwout1p out1p AVSS 30f
cwout1n out1n AVSS 30f
cwout2p out2p AVSS 30f
cwout2n out2n AVSS 30f
cwy y DVSS 15f
cwyb yb DVSS 15f

.ends spidr
