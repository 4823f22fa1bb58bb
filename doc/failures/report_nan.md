# A figure of nan or inf read as a number

## Symptom
A test that fed the logic bench's sweep reader a frequency of "nan", and the flow bench's
timing reader a slack of "INF", expected a refusal and got a figure.

## Cause
Tcl's `string is double` accepts nan and inf, and a comparison with nan is simply false,
so neither the positive-frequency test nor the number test stopped them. OpenSTA prints
INF as the worst slack of a design with no timed path.

## Fix
The readers accept only finite numbers, and the tests in tests/logic.test keep both cases.
