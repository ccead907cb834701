# Sequencer flow: port buffers, fill order and empty reports

- With every cell above size 1 on the dont-use list, buffer_ports chose sg13g2_dlygate4sd3_1 for
  all five ports. It leaks 955 pW against 203 pW for buf_1 in the fast Liberty. The flow passes
  -buffer_cell sg13g2_buf_1 to buffer_ports.
- The stock flow places filler cells after detailed routing, so the router never checks them. A
  PRE_DETAIL_ROUTE_TCL places them first, and the flow's own fill step then finds no gaps. Antenna
  diodes added after routing would find no free sites, and none were needed.
- The router's DRC report and antenna log are empty files when the design is clean, so an empty
  file cannot be told from a broken run. The flow script counts the report's entries and requires
  the same count in the router's last DRT-0199 line, and reads the antenna count from the last
  ANT-0001 line. A missing file or line fails the bench.
- The flow extracts one set of parasitics with one RC model, so the slow and fast corners share it.
