* This comment stays above .control: with .control on the first line of an included file,
* ngspice-45 drops every $ substitution in the block (if $x reads "if").
.control
* the clock for benches/lockfig.tcl
let vd = v(ckp) - v(ckn)
wrdata lock_ck.txt vd
* the window's end, 40 ns after data start
let tendv = tdatac + 40n
set tend_s = "$&tendv"
* a new plot, so that par is its own scale and wrdata writes its three values
setplot new
* [UI, data start, window end]; ui_s, the UI of the bit rate, is set by the including deck
compose par values $ui_s $&tdatac $tend_s
* written only when the trim search kept its mismatch sample: otherwise the post script
* fails and no figure is printed (R7)
if $trim_ok = 1
  wrdata lock_par.txt par
end
.endc
