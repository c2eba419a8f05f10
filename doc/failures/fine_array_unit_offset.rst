Fine array units placed off their grid
======================================

Magic's getcell places an instance by the lower left corner of its bounding box.
The unit's VSS rails reach 0.3 um into the row below, so every unit sat 0.3 um
above the grid that the array's pads and tracks were drawn on. The TopVia2 pads
then stood 0.43 um out of the TopMetal1 runs, and DRC found 14 TopMetal1 notches
(TM1.b) once the unit was narrowed to 9.4 um.

The unit cell now carries its frame as FIXED_BBOX, and Magic places it by that.
