* ----------------------------------------------------------------------------
* op_search.spice  operating point search, top instance xdut
* ----------------------------------------------------------------------------

* Newton starts from the guesses of the nodeset file, with gmin stepping and
* source stepping where it fails; source stepping alone and then a bounded
* transient follow only where the step before lands outside
* the working region. The setting that succeeds stays in force, so the
* analyses of the deck that includes this find the same point. An op that
* fails outright leaves a plot with no node in it, so each figure starts at
* zero there and the next step of the search runs.
*
* ngspice's own transient operating point is off in every step. Inside an op
* it has no least time step, and it ran past 600 s at sf_cold (design note
* 1.7). The last resort is an explicit transient of at most 1000 points of
* at most 0.1 us to 30 us, which starts from the nodeset guesses with the
* supply up (uic takes nodesets as initial values). Its last point gives the
* search's figures. A search that reaches it sets op_transient, and a bench
* that prints a count above zero fails, so no figure rests on that point.
.include bench/nodeset.spice

.control
set num_threads=1
set op_transient = 0
optran 1 1 1 0 0 0
op
let vref_op = 0
let x_op = 0
let tap_op = 0
let vref_op = v(vref)
let x_op = v(xdut.x)
let tap_op = v(xdut.tap0)
if vref_op < 1.1 | vref_op > 1.3 | x_op < 0.2 | x_op > 1.0 | tap_op < 0.5 | tap_op > 1.5
  optran 0 0 1 0 0 0
  op
  let vref_op = 0
  let x_op = 0
  let tap_op = 0
  let vref_op = v(vref)
  let x_op = v(xdut.x)
  let tap_op = v(xdut.tap0)
end
if vref_op < 1.1 | vref_op > 1.3 | x_op < 0.2 | x_op > 1.0 | tap_op < 0.5 | tap_op > 1.5
  set op_transient = 1
  optran 1 0 0 0 0 0
  stop after 1000
  tran 0.1u 30u 0 0.1u uic
  delete all
  let vref_op = 0
  let x_op = 0
  let tap_op = 0
  let vref_op = v(vref)[length(v(vref)) - 1]
  let x_op = v(xdut.x)[length(v(xdut.x)) - 1]
  let tap_op = v(xdut.tap0)[length(v(xdut.tap0)) - 1]
end
if tap_op < 0.5 | tap_op > 1.5
  echo "error: the tap string's end is at $&tap_op V, a false operating point"
end
echo "op_transient = $op_transient"
.endc
