# Metal1 notch at the sink dummies

The first drawing of nbias failed the kit's DRC with four M1.b errors (Metal1 space or notch under 0.18 um), at both ends of the sink row.

Each dummy finger's gate is tied under the row to its outer strip by a Metal1 run that stopped 0.1 um inside the active. Above it, `strip_via` widens the strip to 0.26 um only over the span of its vias, so the PCell's own 0.16 um strip was left between the two, a notch 0.05 um wide.

The tie now runs up to the top of the off track, over the strip's widened part, and DRC is clean. When you tie a strip that `strip_via` also lands, overlap the widened span.
