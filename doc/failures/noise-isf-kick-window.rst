ISF kick window
===============

The first ISF fit counted a crossing of s1 as before a kick when it fell before the kick's centre, while the kick's current had already started 2.5 ps earlier. At ss two crossings fell inside a kick's ramp, the fit's residual was 61 fs against under 5 fs at tt, and Γ_dc came out at −0.12 where the corrected fit gives +0.09. Γ_dc sets the flicker upconversion, so the error reached the ring's share directly.

A crossing now counts as after a kick from the start of its current, and those within 1.5 periods of the kick are left out. The fit also carries a term in n² for the ring's period, which still creeps by about 20 fs over the run at ss. The residual is now under 1.1 fs at every corner (kick transient, scratch runs of 2026-12-22).
