package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# The comb-scale bench on the flattened schematic, which make ca-scale runs
# beside the extracted cell. A missing result is a failure.

namespace eval caScaleStudyTest {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

source [file join $caScaleStudyTest::root char ca_scale.tcl]

test ca-scale-5.1 {the schematic's margins reach 3 sigma at both corners from k = 0.38 to 1.0} -body {
    cascale::judge schematic [caext::sigma_path [array get ::env]]
} -result covered

cleanupTests
