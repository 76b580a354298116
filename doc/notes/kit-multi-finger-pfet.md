# Kit: multi-finger pfet sizes that the models reject

While the bias was sized, ngspice stopped on some pfet_01v8 sizes with nf > 1 (W = 4, L = 2, nf = 4 and nf = 5: "Vsat at current temperature is not positive"), and gave a current per finger eight times lower for nf = 6 and 7 than for nf = 1, 2, 3 and 8 at the same 1 um finger. The cause in the model files was not traced. Every device in this design is drawn with nf = 1, and wider devices are parallel units (mult) or separate instances.
