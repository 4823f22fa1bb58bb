# Package index for medro

package ifneeded medro::measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded medro::bench 1.0 [list source [file join $dir bench.tcl]]
package ifneeded medro::model 1.0 [list source [file join $dir model.tcl]]
package ifneeded medro::runs 1.0 [list source [file join $dir runs.tcl]]
