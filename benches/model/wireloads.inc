* the top level's wire loads for the model's whole-filter .ac, from the macro's extraction (make
* layout, release 0.4 macro): each net's capacitance in the flat extraction less that in its blocks'
* own extractions, lumped to VSS; D runs over a VDD shield, so its load goes to VDD. the simulated
* rows take the macro's extraction itself.
XW1 IIN VSS cparasitic c=66.5f
XW2 Y2 VSS cparasitic c=146f
XW3 X1 VSS cparasitic c=37.8f
XW4 X2 VSS cparasitic c=27.8f
XW5 D VDD cparasitic c=5.9f
XW6 R VSS cparasitic c=26.6f
XW7 BC VSS cparasitic c=16.9f
XW8 IB1 VSS cparasitic c=24.4f
XW9 IB2 VSS cparasitic c=18.8f
XW10 IB3 VSS cparasitic c=36.4f
XW11 VLP VSS cparasitic c=9.0f
XW12 VHP VSS cparasitic c=2.3f
