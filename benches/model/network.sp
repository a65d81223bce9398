Sibtau model bench, nodal impedances at every code

.include @HEADER@
.include @NETLIST@
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include @ROOT@/spice/sibtau.spice
.include @CELL@

* Start each code's operating point from the one found at code 4. Without it every AC run
* spends seconds in gmin stepping.
.include nodeset.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* three points, 0.977, 1 and 1.023 GHz, as in the AC bench's group delay at 1 GHz
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  alter @iinject_in[acmag] = 1
  ac dec 100 0.97723722G 1.0233G
  set file = code{$code}_in.dat
  wrdata $file v(in) v(xdut.xcore.t) v(xdut.d) v(xdut.xcore.gi) v(xdut.is_ref) v(out) v(inl)
  alter @iinject_in[acmag] = 0
  alter @iinject_t[acmag] = 1
  ac dec 100 0.97723722G 1.0233G
  set file = code{$code}_t.dat
  wrdata $file v(in) v(xdut.xcore.t) v(xdut.d) v(xdut.xcore.gi) v(xdut.is_ref) v(out) v(inl)
  alter @iinject_t[acmag] = 0
  alter @iinject_d[acmag] = 1
  ac dec 100 0.97723722G 1.0233G
  set file = code{$code}_d.dat
  wrdata $file v(in) v(xdut.xcore.t) v(xdut.d) v(xdut.xcore.gi) v(xdut.is_ref) v(out) v(inl)
  alter @iinject_d[acmag] = 0
  alter @iinject_gi[acmag] = 1
  ac dec 100 0.97723722G 1.0233G
  set file = code{$code}_gi.dat
  wrdata $file v(in) v(xdut.xcore.t) v(xdut.d) v(xdut.xcore.gi) v(xdut.is_ref) v(out) v(inl)
  alter @iinject_gi[acmag] = 0
  alter @iinject_is[acmag] = 1
  ac dec 100 0.97723722G 1.0233G
  set file = code{$code}_is.dat
  wrdata $file v(in) v(xdut.xcore.t) v(xdut.d) v(xdut.xcore.gi) v(xdut.is_ref) v(out) v(inl)
  alter @iinject_is[acmag] = 0
  alter @iinject_out[acmag] = 1
  ac dec 100 0.97723722G 1.0233G
  set file = code{$code}_out.dat
  wrdata $file v(in) v(xdut.xcore.t) v(xdut.d) v(xdut.xcore.gi) v(xdut.is_ref) v(out) v(inl)
  alter @iinject_out[acmag] = 0
  alter @iinject_inl[acmag] = 1
  ac dec 100 0.97723722G 1.0233G
  set file = code{$code}_inl.dat
  wrdata $file v(in) v(xdut.xcore.t) v(xdut.d) v(xdut.xcore.gi) v(xdut.is_ref) v(out) v(inl)
  alter @iinject_inl[acmag] = 0
end
.endc
.end
