# Reading wrdata files

The first reader converted every field with Python's float(), row by row. On a scratch file of the closed loop's size (128,000 time points, 75 vectors) it took about 9 s. The reader now hands the rows to np.loadtxt, which takes about 4 s on the same file, and walks the file line by line only when numpy refuses it, so that the error names the line and the fault.

Without `set wr_singlescale`, ngspice writes a time column in front of every vector, and the header repeats `time`. Such a file would parse cleanly with the wrong columns, so the reader rejects a header with a repeated name.
