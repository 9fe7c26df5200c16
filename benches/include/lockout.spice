* Writes what benches/lockfig.tcl reads, after a deck's lock run (Tanlock specification,
* Definitions): lock_ck.txt, the clock v(ckp) - v(ckn) against time, and lock_par.txt, the
* three values [UI, data start, end of the window] = [$ui_s, tdata, tdata + 40 ns]. The
* deck sets the variable ui_s, the UI of its bit rate. lock_par.txt is written only when the
* trim search kept its mismatch sample (trim_ok = 1, include/trim.spice), so that otherwise
* the post script fails and no figure is printed (R7).
.control
let vd = v(ckp) - v(ckn)
wrdata lock_ck.txt vd
let tendv = tdatac + 40n
set tend_s = "$&tendv"
* a new plot, so that par is its own scale and wrdata writes its three values
setplot new
compose par values $ui_s $&tdatac $tend_s
if $trim_ok = 1
  wrdata lock_par.txt par
end
.endc
