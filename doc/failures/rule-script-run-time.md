# LU.b script taking many minutes on the drawn core

Symptom. layout/check_rules.py as first written ran for more than 13 minutes on the core of commit
618f171 with the tie strips added, using 2.8 GB, and had to be stopped.

Cause. It grew the ties by a 256-point circle, once for the count and then about twenty times to
bisect the worst distance. The strips turn the ties into large polygons with a hole around every
unit, and the sum of such a polygon with the circle took minutes each time.

Fix. Before the sum, holes no wider than twice the radius are closed, since the grown ties cover
them anyway, and the worst distance is measured from points of the N+ areas to the tie edges, a
grid then refined to one database unit around the farthest point (commit 07beb59). The script
then took about 50 s on the core and its tests still passed.
