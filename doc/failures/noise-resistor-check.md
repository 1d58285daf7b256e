# Noise: the poly-resistor check is weak

The noise deck writes every contribution of its .noise run, and the post script refuses a run in which the bias block's rppd and rhigh resistors make no noise. At tt and 85 C these contributions came out between 0.01 and 0.22 V each in noise_parts.raw, against a total output noise of 282 uV, so they cannot be integrated output noise as read. The check therefore only shows that the resistors are not silent; their share of the 207 uV estimate has not been confirmed. In the symmetric schematic their differential contribution should be close to zero, which the estimate assumes. The check was later replaced by one on integrated spectra, in which the devices add up to the total (noise-spectra.md).
