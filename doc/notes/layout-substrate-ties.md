# Core layout: substrate ties within 15 um of n-diffusion

Magic's full rules check latch-up distance (LU.2): every n-diffusion must lie within 15 um of a p-tap.
The first drawing of the core had substrate ties only under the tail row and in the ring around the pnp
array, which left the upper half of the OTA input pair (10 um fingers) about 20 um from the nearest tie.
A vertical p-tap strip on vss, 0.6 um wide, along the left side of the pair and joined to the vss rail
below, cleared both errors. The KLayout deck does not check this distance, so only the Magic half of DRC
found it.

Figures are from `signoff run signoff/megref_core.toml --only drc,lvs,pex` on the drawn core.
