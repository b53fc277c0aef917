# -----------------------------------------------------------------------------
# mcml_dlat.rb: MCML D-latch, the study's Fig. 1(d)
# -----------------------------------------------------------------------------
# The universal gate of mcml_ugate.rb wired as a level latch (Ensteer architecture, section
# 2.5): CLK / CLK_N on the lower pair, the sample pair on D / D_N, and the I0 pair as the
# cross-coupled hold pair. Only Metal1 and Metal2 are used.
module Ensteer
  module McmlDlat
    T = Ensteer::Template
    P = Ensteer::Parts

    PINS = { i1: %w[D D_N], lower: %w[CLK CLK_N], out: %w[Q_N Q] }.freeze

    # The two hold gates cross over the C strip above the VBP track, where the PMOS row is
    # empty. Inside the row Metal1 is taken by the CLK pads and Metal2 by the s and sn straps
    # and the CLK pins, so neither can cross there.
    QN_M2_Y  = [2790, 2990]      # Metal2 to Q_N, 0.21 over the VBP track (M2.b)
    Q_M1_Y   = [3180, 3340]      # Metal1 to Q, 0.22 under the VDD rail (M1.e)
    VIA_PAD  = [145, 105]        # Metal1 half sizes round a Via1 (V1.c1 on its ends)
    COL_HALF = 80

    def self.build(ly, top, sizes)
      Ensteer::McmlUgate.build(ly, top, sizes, PINS, method(:cross_couple))
    end

    # Hold pair: the left gate (drain Q_N) to Q, the right gate (drain Q) to Q_N. cl and cr are
    # the gate contacts, qn_col and q_col the innermost output columns beside them.
    def self.cross_couple(top, ly, cl, cr, qn_col, q_col)
      raise "hold contacts must lie between the output columns" unless qn_col < cl && cl < cr && cr < q_col
      [cl - qn_col, q_col - cr].each do |d|
        raise "hold contact #{d} nm from its output column, too close for a Via1 pad beside it" if d < VIA_PAD[0] + COL_HALF + P::M1_SPACE
      end
      raise "Metal1 to Q too close to the Metal2 route's pads" if Q_M1_Y[0] - (QN_M2_Y[0] + QN_M2_Y[1]) / 2 - VIA_PAD[1] < P::M1_SPACE

      # Left gate to Q on Metal1
      T.box(top, ly, :metal1, cl - COL_HALF, P::APAD_Y[1], cl + COL_HALF, Q_M1_Y[1])
      T.box(top, ly, :metal1, cl - COL_HALF, Q_M1_Y[0], q_col + COL_HALF, Q_M1_Y[1])
      T.box(top, ly, :metal1, q_col - COL_HALF, P::APAD_Y[0], q_col + COL_HALF, Q_M1_Y[1])

      # Right gate to Q_N on Metal2, under the Metal1 above
      ym = (QN_M2_Y[0] + QN_M2_Y[1]) / 2
      T.box(top, ly, :metal1, cr - COL_HALF, P::APAD_Y[1], cr + COL_HALF, ym)
      T.box(top, ly, :metal1, qn_col - COL_HALF, P::APAD_Y[0], qn_col + COL_HALF, ym)
      [qn_col, cr].each do |x|
        T.box(top, ly, :metal1, x - VIA_PAD[0], ym - VIA_PAD[1], x + VIA_PAD[0], ym + VIA_PAD[1])
        T.via1(top, ly, x, ym)
      end
      T.box(top, ly, :metal2, qn_col - VIA_PAD[0], QN_M2_Y[0], cr + VIA_PAD[0], QN_M2_Y[1])
    end
  end
end
