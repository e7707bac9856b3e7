* qt_core: front end, ring, restorer and edge detector (hand-written)

.include qt_frontend.spice

.subckt qt_core vdda vddd vss vcm sens ical ibias clk osc_en sel_s sel_r preset edge
xfront vdda vss vcm sens ical ibias pb ithr isch sel_s sel_r preset qt_frontend
xring vdda vss pb ithr osc_en ring qt_ring
xschmitt vdda vss vddd isch ring restored qt_schmitt
xedge vddd vss restored clk edge qt_edge

.ends
