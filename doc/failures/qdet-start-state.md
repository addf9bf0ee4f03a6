# Detector bench that started with all four phases equal

The first cut of design/qdet_duty.sp started every phase source at 0 V, so at the operating point I, Q, Ib and Qb were all high. At ff_cold the operating point failed with "timestep too small", while tt and ss_hot ran. With all four inputs equal, several series nodes inside both AOI gates sit between two off devices, and at -40 °C their leakage is too small to define them. The bench now starts Ib and Qb as exact complements of I and Q, which is the only state the buffers can present, and the operating point converges at every corner. Note that a top-level deck must also start the detector from a legal quadrature state.
