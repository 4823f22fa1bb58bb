# Delay MIMs too close to the channel tracks

## Symptom
The first drawing of medro_nonovl had twelve Magic DRC errors of rule capm.11 (MIM cap
spacing to unrelated metal3 under 1.34 um) along the top edge of CD1 and CD2. After the
MIMs were moved down by the track's half width, three remained, under the via pads of the
lowest track.

## Cause
The delay MIMs stand in the NMOS row, just below the channel whose nets run on third
metal. A MIM's top plate must keep 1.34 um from every third-metal shape that is not its
own bottom plate, far more than the 0.3 um spacing of third metal itself. The second
placement measured that distance from the track's edge, but the via pads on the track are
0.3 um wide on each side of its centre, twice the track's half width.

## Fix
`layout/medro_nonovl.tcl` places each MIM so that its top plate lies 1.45 um below the
lowest track's via pads. Magic's and KLayout's DRC are then clean.
