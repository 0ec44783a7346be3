* ----------------------------------------------------------------------------
* op_search.spice  operating point search, top instance xdut
* ----------------------------------------------------------------------------

* Newton starts from the guesses of the nodeset file; source stepping and
* then a transient from zero follow only where the step before lands outside
* the working region. The setting that succeeds stays in force, so the
* analyses of the deck that includes this find the same point. An op that
* fails outright leaves a plot with no node in it, so each figure starts at
* zero there and the next step of the search runs.
.include bench/nodeset.spice

.control
set num_threads=1
optran 1 0 1 1u 100u 0
op
let vref_op = 0
let x_op = 0
let tap_op = 0
let vref_op = v(vref)
let x_op = v(xdut.x)
let tap_op = v(xdut.tap0)
if vref_op < 1.1 | vref_op > 1.3 | x_op < 0.2 | x_op > 1.0 | tap_op < 0.5 | tap_op > 1.5
  optran 0 0 1 1u 100u 0
  op
  let vref_op = 0
  let x_op = 0
  let tap_op = 0
  let vref_op = v(vref)
  let x_op = v(xdut.x)
  let tap_op = v(xdut.tap0)
end
if vref_op < 1.1 | vref_op > 1.3 | x_op < 0.2 | x_op > 1.0 | tap_op < 0.5 | tap_op > 1.5
  optran 0 0 0 1u 100u 0
  op
  let vref_op = 0
  let tap_op = 0
  let vref_op = v(vref)
  let tap_op = v(xdut.tap0)
end
if tap_op < 0.5 | tap_op > 1.5
  echo "error: the tap string's end is at $&tap_op V, a false operating point"
end
.endc
