# Macros: inner net labels written as LEF pins

## 1. Run

The first LEF of crosh_th (`make views`) failed the sign-off's lef check: "the port voutn has no PIN; the port clk has no PIN; the port pd has no PIN; the port ibias has no PIN; PIN holdp is no port of the schematic". Magic's log read "Index 4 is used for ports holdp and voutn", and so on for holdn, trk and hld.

## 2. Cause

The macro labels holdp, holdn, trk and hld in its top cell, because benches under a layout fault can probe only labelled nets. They were drawn as ports, with a pin shape on datatype 16, so Magic read them as ports, gave them indices, and layout/views.tcl numbered the real ports over them.

## 3. Fix

Inner nets are named by text alone (drawing.Macro.text), which Magic reads as a label and not a port, in both macros. The LEF of each macro then held its nine (crosh_th) or thirteen (crosh_iq) ports in the schematic's order and passed the lef check, and the pedestal and skew benches still probe the named nets.
