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
set probes = ( v(in) v(xdut.xcore.t) v(xdut.d) v(xdut.xcore.gi) v(xdut.is_ref) v(xdut.xgain.g) v(out) v(inl) )
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  foreach node in t d gi is g out inl
    alter @iinject_{$node}[acmag] = 1
    ac dec 100 0.97723722G 1.0233G
    set file = code{$code}_{$node}.dat
    wrdata $file $probes
    alter @iinject_{$node}[acmag] = 0
  end
end
.endc
.end
