# encoding: utf-8
# ---------------------------------------------------------------------------
# rows.rb: NMOS finger rows, gate tabs and wiring on the template
# ---------------------------------------------------------------------------

require_relative "kit"
require_relative "template"

module Perivolt
  module Rows

    K = Perivolt::Kit
    T = Perivolt::Template

    # Keep NMOS Activ pSD.d clear of a neighbour's pSD, which reaches
    # 0.16 um past its side
    NEIGHBOUR_PSD = 0.16
    ACTIV_INSIDE  = T.snap(NEIGHBOUR_PSD + K.rule("pSD_d"))

    NMOS_FINGER  = T.snap(T::NMOS_BAND_FAR - T::NMOS_GATE_NEAR)

    # --- rules (um) ---------------------------------------------------------

    CONTACT      = K::CONT_SIZE
    CONTACT_CAP  = K.rule("M1_c1")
    TAB_ENCLOSE  = K.rule("Cnt_d")
    POLY_SPACE   = K.rule("Gat_b")
    POLY_ACTIV   = K.rule("Gat_d")
    ACTIV_GAP    = K.rule("Act_b")

    # --- PCell geometry (um) ------------------------------------------------

    COLUMN       = 0.30   # source or drain Activ
    GATE_GAP     = 0.04   # column edge to gate
    COLUMN_METAL = 0.16

    # Gate straps run in poly so that Metal1 can cross them
    NMOS_STRAP   = [1.58, 1.71].freeze
    NMOS_CUT     = [1.57, T.snap(1.57 + CONTACT)].freeze
    NMOS_TAB     = [T.snap(NMOS_CUT[0] - TAB_ENCLOSE), T.snap(NMOS_CUT[1] + TAB_ENCLOSE)].freeze

    # --- wiring (um) --------------------------------------------------------

    VIA          = K::VIA1_SIZE
    VIA2         = K::VIA2_SIZE
    VIA_SIDE     = K.rule("V1_c")
    VIA_CAP      = K::VIA_ENDCAP
    WIRE         = K.rule("Mn_a")   # M2.a
    STUB_Y       = 1.80   # Via1 over an NMOS tab, clear of buses on track 6
    HOLD_WIDE    = 0.24   # Metal1 area (M1.d) over an NMOS tab
    PIN_LENGTH   = 1.92

    # --- drawing ------------------------------------------------------------

    # Draw through flip, so that one drawing of a lower half gives its
    # mirror image in the upper half
    class Drawing

      attr_reader :layout, :cell, :crossings

      def initialize(layout, cell, flip = RBA::DTrans.new)
        @layout = layout
        @cell = cell
        @flip = flip
        @crossings = []
      end

      def box(key, x1, y1, x2, y2)
        area = RBA::DBox.new(K.snap(x1), K.snap(y1), K.snap(x2), K.snap(y2))
        @cell.shapes(K.layer(@layout, key)).insert(@flip * area)
      end

      def place(device, x, y, mirror = false)
        trans = mirror ? RBA::DTrans.new(RBA::DTrans::M0, x, y) : RBA::DTrans.new(x, y)
        insert(device, trans)
      end

      def insert(device, trans)
        @cell.insert(RBA::DCellInstArray.new(device, @flip * trans))
      end

      # Draw Via1 with its Metal1 and Metal2 caps along the wire's run
      def via1(x, y, vertical: true)
        half = VIA / 2.0
        box(:via1, x - half, y - half, x + half, y + half)
        along = half + VIA_CAP
        if vertical
          box(:metal1, x - half - VIA_SIDE, y - along, x + half + VIA_SIDE, y + along)
          box(:metal2, x - WIRE / 2.0, y - along, x + WIRE / 2.0, y + along)
        else
          box(:metal1, x - along, y - half - VIA_SIDE, x + along, y + half + VIA_SIDE)
          box(:metal2, x - along, y - WIRE / 2.0, x + along, y + WIRE / 2.0)
        end
      end

      def via2(x, y)
        half = VIA2 / 2.0
        box(:via2, x - half, y - half, x + half, y + half)
        along = half + VIA_CAP
        box(:metal2, x - WIRE / 2.0, y - along, x + WIRE / 2.0, y + along)
      end

      def contact(x, y1, y2, across: true)
        half = CONTACT / 2.0
        box(:cont, x - half, y1, x + half, y2)
        if across
          box(:metal1, x - half - CONTACT_CAP, y1, x + half + CONTACT_CAP, y2)
        else
          box(:metal1, x - half, y1 - CONTACT_CAP, x + half, y2 + CONTACT_CAP)
        end
      end

      def column_metal(x, y1, y2)
        box(:metal1, x - COLUMN_METAL / 2.0, y1, x + COLUMN_METAL / 2.0, y2)
      end

      def vertical_wire(x, y1, y2)
        box(:metal2, x - WIRE / 2.0, y1, x + WIRE / 2.0, y2)
      end

      def horizontal_wire(x1, x2, y)
        box(:metal2, x1, y - WIRE / 2.0, x2, y + WIRE / 2.0)
      end

      # Record a Metal2 wire across the VDD rail for the datasheet
      def crossing(x, net)
        @crossings << [K.snap(x), net]
      end

      def text(key, name, x, y)
        at = @flip * RBA::DPoint.new(K.snap(x), K.snap(y))
        K.label(@cell, K.layer(@layout, key), name, at.x, at.y)
      end

    end

    # --- rows of fingers ----------------------------------------------------

    module_function

    def pitch(length)
      K.snap(length + COLUMN + 2 * GATE_GAP)
    end

    def columns(left, length, fingers)
      (0..fingers).map { |i| K.snap(left + i * pitch(length) + COLUMN / 2.0) }
    end

    def gates(left, length, fingers)
      (0...fingers).map do |i|
        start = K.snap(left + COLUMN + GATE_GAP + i * pitch(length))
        [start, K.snap(start + length)]
      end
    end

    def span(length, fingers)
      K.snap(fingers * pitch(length) + COLUMN)
    end

    def centre(gate)
      K.snap((gate[0] + gate[1]) / 2.0)
    end

    def reach_pad
      VIA / 2.0 + VIA_CAP
    end

    # Tie a dummy gate to its outer column through a poly tab past the Activ
    def tie_gate(d, x, outer, tab, cut, activ_edge)
      d.box(:gatpoly, x - COLUMN / 2.0, tab[0], x + COLUMN / 2.0, tab[1])
      d.contact(x, *cut)
      half = COLUMN_METAL / 2.0
      d.box(:metal1, [x, outer].min - half, cut[0], [x, outer].max + half, cut[1])
      d.column_metal(outer, *[activ_edge, cut[0], cut[1]].minmax)
    end

    # Carry a VSS column's Activ out to the band edge beside the gate
    # endcaps, Gat.d clear of them, so that only source and drain Activ
    # meet the band edge
    def activ_tab(d, x, y1, y2, open_left: false, open_right: false)
      beside = COLUMN / 2.0 + GATE_GAP - POLY_ACTIV
      left  = open_left  ? x - COLUMN / 2.0 : x - beside
      right = open_right ? x + COLUMN / 2.0 : x + beside
      d.box(:activ, left, y1, right, y2)
    end

    # Carry an NMOS tab's contact up to a Via1 above it, wide enough for M1.d
    def hold(d, x)
      half = HOLD_WIDE / 2.0
      d.box(:metal1, x - half, NMOS_CUT[0] - CONTACT_CAP, x + half, STUB_Y + VIA / 2.0 + VIA_CAP)
      d.via1(x, STUB_Y)
    end

  end
end
