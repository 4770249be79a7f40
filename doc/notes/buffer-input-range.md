# Buffer input range at the low end

The first cut used an nfet_01v8_lvt input pair of W=10 L=1. In the unity-gain sweep the output error stayed within 0.5 mV only down to 0.60 V at ss 0 C (0.57 V at tt), short of the 0.54 V low end. At a low input the pair's source falls until the two-unit tail leaves saturation, the tail current drops and the loop gain with it. A regular nfet_01v8 pair would have been worse, because at ss 0 C it needs 0.68 V of gate-source voltage at 5 uA.

The pair was widened to W=60 L=1, which puts it deeper into weak inversion and lowers its gate-source voltage. The range now reaches 0.525 V at ss 0 C and 0.50 V at tt and ff 70 C, while the high end stays above 1.37 V. You should not shorten the pair or narrow it without rerunning buffer_dc at ss_cold, where the margin is smallest (range_error_mv 0.33).
