.subckt tanlock VCC VDDD VSS DINP DINN IREF CKP CKN CKDIV
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 INJEN
* CODE6..CODE0: the DAC code, MSB first
Xbias VCC VSS IREF VBN VBH VBX bias
Xin   VCC VSS DINP DINN DP DN VBN VBH inbuf
Xdel  VCC VSS DP DN DDP DDN VBN VBH delay
* INJEN = 0 holds the EX-OR idle (calibration). INJEN swaps its two tails' gates, which takes a
* tail gate's charge from the bias line at each edge: VBX, a line of their own, keeps it off
* VBN, the DAC's reference and the other blocks' tails
Xxor  VCC VDDD VSS DDP DDN DP DN EP EN INJEN VBX VBH xor
* the DAC sets the T-F/F's read and hold tails (its free-running frequency) and the injection tail
Xdac  VCC VDDD VSS CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+     TAILM HOLDM TAILS HOLDS TINJ VBN dac
Xtff  VCC VSS EP EN TAILM HOLDM TAILS HOLDS TINJ CKIP CKIN CDP CDN VBN VBH tff
* the clock pins AC-coupled: no offset upstream reaches the crossings (R22)
Xck   VSS CKIP CKIN CKP CKN ckac
Xdiv  VCC VDDD VSS CDP CDN CKDIV VBN div32
* Wire loads (estimated, first floor plan: blocks in a row, about 50-100 um apart;
* 0.1 fF/um on Metal3 to substrate). Removed from a net once both its ends are drawn and
* simulated from their layout.
CwDP  DP  VSS 10f
CwDN  DN  VSS 10f
CwDDP DDP VSS 8f
CwDDN DDN VSS 8f
CwEP  EP  VSS 8f
CwEN  EN  VSS 8f
CwCDP CDP VSS 10f
CwCDN CDN VSS 10f
CwTM  TAILM VSS 15f
CwHM  HOLDM VSS 15f
CwTS  TAILS VSS 15f
CwHS  HOLDS VSS 15f
CwTI  TINJ  VSS 15f
.ends tanlock
