# Model two-tone test bent by its own compression

The first model testbench drove its two tones at -36 to -24 dBm per tone and drew the intercept through the IIP3 proc of the transistor test. With the planted bias fault at ss_cold the fitted cubic has its intercept near -12 dBm, so those levels already compressed the fundamentals (slopes of 0.97 down to 0.70). No run of three levels kept the slopes that the proc asks for, and the bench stopped without a figure instead of reporting the low IIP3.

The same run showed the cubic fit's limit. The bent sweep missed a cubic over -40 to -20 dBm by 0.026 dB, more than the 0.02 dB that the fit accepts, and the whole bench stopped there too.

The model's two tones now run at -60 to -48 dBm on a noiseless copy of the model, far below any intercept that the fit accepts (-30 dBm is its floor). The cubic fit takes the most levels from -40 dBm up, to -20 dBm at most, whose residuals stay within 0.02 dB, and it needs at least four. The faulted circuit then reads -12.5 dBm at ss_cold and fails its row, as it should.
