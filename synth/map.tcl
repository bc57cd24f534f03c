yosys -import

foreach variable {OWN_LIBERTY KIT_LIBERTY} {
  if {![info exists ::env($variable)]} {
    error "$variable is not set"
  }
  if {![file readable $::env($variable)]} {
    error "$variable names no readable file: $::env($variable)"
  }
}
set own $::env(OWN_LIBERTY)
set kit $::env(KIT_LIBERTY)
set here [file dirname [file normalize [info script]]]

# the held output is a latch on purpose, and any other warning fails the run when Yosys exits
logger -expect warning {Latch inferred for signal `\\shift_register\.\\held'} 1
logger -expect-no-warnings

# full models of the written cells, so that every function, ff and latch group is parsed
design -push
read_liberty $own
design -pop

read_verilog [file join $here shift_register.v]
read_liberty -lib $own
read_liberty -lib -nooverwrite $kit
hierarchy -check -top shift_register
synth -top shift_register -flatten

dfflibmap -liberty $own
abc -liberty $kit
opt_clean
hierarchy -check
check -assert
stat

# no generic flip-flop or latch left
select -assert-none {t:$_DFF*} {t:$_SDFF*} {t:$_ALDFF*} {t:$_DLATCH*} {t:$_SR_*}
select -assert-none {t:$*dff*} {t:$*dlatch*} {t:$sr}

# library cells only, with the expected driver counts
select -assert-none {t:$*}
select -assert-count 4 t:sg13g2_dfrbp_1
select -assert-count 1 t:sg13g2_dlhq_1
