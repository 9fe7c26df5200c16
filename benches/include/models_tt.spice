* Typical kit models for block runs outside signoff (signoff supplies its own per corner).
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
