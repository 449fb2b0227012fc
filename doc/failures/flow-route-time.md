# Controller flow: detailed routing took half the run

The first layout that met timing (30 % core utilization, placement density 0.45, RVT and SLVT cells, 2 threads a step) took 9:59 wall and 920 CPU-seconds for the whole bench, over the 8 minutes allowed. Detailed routing alone took 5:08, with 359 violations after its first pass and a last "stubborn tiles" pass of 73 s to clear one of them. The sparser floorplan only lengthened the nets. At 40 % and 0.55 the same bench took 8:27 wall and 751 CPU-seconds at 2 threads, of which routing was 3:54, and the slow-corner setup slack was the same 21.2 ps. Every OpenROAD step also spends about 8 s reading the 20 Liberty files of two corners and two VTs. The bench now keeps 40 % and 0.55 and runs each step on 4 threads in CI.
