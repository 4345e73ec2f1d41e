* ==============================================================================
* macro.inc   the macro with its input buffers and output loads
* ==============================================================================

.include macro_core.inc

* ------------------------------------------------------------------------------
* Request and operation
* ------------------------------------------------------------------------------
* Kit buffers like those of the other inputs. The environment bench drives
* these two pins from its own kit gates instead.

xbuf_req    drive_req    0 0 vdd_env vdd_env req    sky130_fd_sc_hd__buf_2
xbuf_we     drive_we     0 0 vdd_env vdd_env we     sky130_fd_sc_hd__buf_2
