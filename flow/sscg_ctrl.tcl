#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sscg_ctrl.tcl: stock ORFS flow on the control logic
# ----------------------------------------------------------------------------
set flow_dir [file dirname [file normalize [info script]]]
set root     [file dirname $flow_dir]
set work     [file join $root build flow]

if {![info exists env(FLOW_HOME)]} {
  set env(FLOW_HOME) /opt/orfs/flow
}
foreach tool {make yosys openroad} {
  if {[auto_execok $tool] eq ""} {
    puts stderr "missing tool: $tool"
    exit 1
  }
}

# Each run starts clean, so no result of an older run is ever reported.
file delete -force $work
file mkdir $work

# Yosys's abc hangs where TERM is unset and TMPDIR is long.
set env(TMPDIR) /tmp
if {![info exists env(TERM)]} {
  set env(TERM) dumb
}

# Under make -j the jobserver reaches this make through MAKEFLAGS, and the
# flow's stage goals then start side by side (floorplan before synthesis has
# written its netlist). The stages run in order; the tools take NUM_CORES.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKE_TERMOUT MAKE_TERMERR} {
  if {[info exists env($name)]} {
    unset env($name)
  }
}

set make [list make -C $env(FLOW_HOME) \
  DESIGN_CONFIG=[file join $flow_dir config.mk] \
  WORK_HOME=$work \
  FLOW_VARIANT=base]

# synthesis to the routed and reported block
if {[catch {exec {*}$make synth floorplan place cts route finish \
               >@ stdout 2>@ stderr} message]} {
  puts stderr "ORFS flow failed: $message"
  exit 1
}
