* energy bench: @CELL@, @MODE@, @CORNER@
@HEADER@
@NETLISTS@
.param slew=@SLEW@ cload=@LOAD@
* The default chgtol of 1e-14 C is coarse against a few fJ a cycle.
.option reltol=1e-3 chgtol=1e-17

* supplies, each from its own source
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0

* inputs, each from its own source
@SOURCES@

* cell and load
xdut @NODES@ @CELL@
cload q 0 {cload}

.tran @STEP@ @STOP@ 0 @MAXSTEP@
@MEASURES@
.end
