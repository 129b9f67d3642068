/* Synchroniser check case: a small devtick_trim in the form that Yosys writes, cut short in
   the middle of an instance */

(* top =  1  *)
module devtick_trim(clk_ref, rst_n, en, start, osc, done);
  input clk_ref;
  wire clk_ref;
  input rst_n;
  wire rst_n;
  input en;
  wire en;
  input start;
  wire start;
  input osc;
  wire osc;
  output done;
  wire done;
  wire _000_;
  wire _001_;
  wire _002_;
  wire _003_;
  wire _004_;
  wire _005_;
  wire _006_;
  wire [1:0] ring_binary;
  (* hdlname = "ring_gray" *)
  wire \ring_gray[0] ;
  wire \gray_meta[0] ;
  wire \gray_meta[1] ;
  wire \gray_sync[0] ;
  wire \gray_sync[1] ;
  wire en_meta;
  wire en_sync;
  wire start_meta;
  wire start_sync;
  wire start_last;
  wire window_base;
  wire \done_reg ;
  // ring domain, where ring_gray[1] is ring_binary[1] and shares its flop
  sky130_fd_sc_hd__inv_1 _010_ (
    .A(ring_binary[0]),
    .Y(_000_)
  );
  sky130_fd_sc_hd__xor2_1 _011_ (
    .A(ring_binary[0]),
    .B(ring_binary[1]),
    .X(_001_)
  );
  sky130_fd_sc_hd__xor2_1 _012_ (
    .A(_000_),
    .B(_001_),
    .X(_002_)
  );
  (* src = "rtl/devtick_trim.sv:36.5" *)
  sky130_fd_sc_hd__dfrtp_1 \ring_binary[0]$_DFF_PN0_  (
    .CLK(osc),
    .D(_000_),
    .Q(ring_binary[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \ring_binary[1]$_DFF_PN0_  (
    .CLK(osc),
    .D(_001_),
    .Q(ring_binary[1]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \ring_gray[0]$_DFF_PN0_  (
    .CLK(osc),
    .D(_002_),
    .Q(\ring_gray[0] ),
    .RESET_B(rst_n)
  );
  // reference domain
  sky130_fd_sc_hd__dfrtp_1 \gray_meta[0]$_DFF_PN0_  (
    .CLK(clk_ref),
    .D(\ring_gray[0] ),
    .Q(\gray_meta[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \gray_meta[1]$_DFF_PN0_  (
    .CLK(clk_ref),
    .D(ring_binary[1]),
    .Q(\gray_meta[1] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \gray_sync[0]$_DFF_PN0_  (
    .CLK(clk_ref),
    .D(\gray_meta[0] ),
    .Q(\gray_sync[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__buf_1 _013_ (
    .A(\gray_meta[1] ),
    .X(_003_)
  );
  sky130_fd_sc_hd__dfrtp_1 \gray_sync[1]$_DFF_PN0_  (
    .CLK(clk_ref),
    .D(_003_),
    .Q(\gray_sync[1] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 en_meta$_DFF_PN0_ (
    .CLK(clk_ref),
    .D(en),
    .Q(en_meta),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 en_sync$_DFF_PN0_ (
    .CLK(clk_ref),
    .D(en_me