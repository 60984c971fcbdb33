# Kit cells through the project's characteriser

These Liberty files hold the project's own characterisation of fourteen sky130_fd_sc_hd cells, the kit cells that the carry-path cells are set beside and those that the adder block uses. The characteriser that writes the library's Liberty ran on the netlists that `signoff extract` writes from the kit's layouts, with each cell's pins and functions from the kit's tt Liberty and the load index of its drive (that of a21oi_1 for drive 1 and of a21oi_2 for drive 2).

`taskset -c 2,3,4,5,6,7 make kitchar JOBS=6` wrote them, which runs `python -m itty_carry.kitchar --corners tt ss --jobs 6` into build/kitchar and copies each Liberty here unchanged. The whole command took 151 s with its extraction, and the table below gives each ngspice session's time on one thread, six sessions at a time.

| cell | tt (s) | ss (s) |
|---|---:|---:|
| a21oi_1 | 18.6 | 20.6 |
| a21oi_2 | 44.7 | 37.3 |
| o21ai_1 | 20.1 | 20.3 |
| o21ai_2 | 35.3 | 37.7 |
| nand2_1 | 9.8 | 8.9 |
| nand2_2 | 15.6 | 9.3 |
| nor2_1 | 14.2 | 8.9 |
| nor2_2 | 10.0 | 10.7 |
| maj3_1 | 69.6 | 73.6 |
| maj3_2 | 79.1 | 81.5 |
| xor2_1 | 22.4 | 24.7 |
| ha_1 | 65.3 | 71.9 |
| inv_1 | 6.9 | 7.3 |
| buf_2 | 7.5 | 8.1 |
