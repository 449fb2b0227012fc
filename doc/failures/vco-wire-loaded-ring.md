# VCO ring too small for its wire load

The first ring was sized with 4-fin PMOS and 3-fin NMOS stages. In scratch ngspice runs at tt it reached only 3.9 GHz at band 0 and 0.35 V, and drew 0.05 mW. At that size the 0.15 fF wire load on every series mid-node and ring node, together with the output buffers, was most of the node capacitance, so the stages were slow and the supply current was too small for good phase noise. The ring, the latches and the headers were scaled up together to 200-fin PMOS and 150-fin NMOS stages. The wire and buffer loads are now a small share, band 0 runs well above the needed range before the fixed load is added, and the ring draws about 1.5 mW.
