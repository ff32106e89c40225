# encoding: utf-8
# ---------------------------------------------------------------------------
# term_d100.rb: 100 ohm differential termination, two rppd legs
# ---------------------------------------------------------------------------

require_relative "../../layout/kit"
require_relative "../../layout/template"
require_relative "../../layout/rows"
require_relative "../../layout/rating"

module Perivolt
  module TermD100

    K = Perivolt::Kit
    T = Perivolt::Template
    R = Perivolt::Rating

    # --- legs (um) ----------------------------------------------------------

    SITES        = 130
    CHAINS       = 8      # a leg's parallel chains, each of two strips in series
    STRIP_WIDTH  = 1.47   # SalBlock keeps Sal.d and Sal.e from the VDD tap
    STRIP_LENGTH = 0.85
    POLY_BOTTOM  = 1.76   # 0.02 um inside the NWell band
    HEAD         = 0.43   # PCell poly past each body end
    IMPLANT_PAST = 0.61   # PCell pSD and EXTBlock past each body end
    STRIP_GAP    = 0.20   # poly to poly, so pSD and EXTBlock of neighbours merge
    HEAD_METAL   = 0.13   # PCell head Metal1 starts this far past the body end
    METAL_INSET  = 0.02   # PCell head Metal1 inside the poly's sides
    OUTER_METAL  = 0.44   # outer VT head, widened past the poly for its chain

    # --- rated case (mA) ----------------------------------------------------

    # 0.15 V across a 49.2 ohm leg, with INP and INN at VT +/- 0.15 V
    RATED_CURRENT = 3.05

    # --- rules (um) ---------------------------------------------------------

    VIA          = [K::VIA1_SIZE, K::VIA2_SIZE].max
    VIA_CAP      = K::VIA_ENDCAP
    LINE_PITCH   = T.snap(VIA + [K.rule("V1_b"), K.rule("Vn_b")].max)     # a row, two neighbours a cut
    ARRAY_PITCH  = T.snap(VIA + [K.rule("V1_b1"), K.rule("Vn_b1")].max)   # three neighbours a cut
    CUT_SIZE     = { via1: K::VIA1_SIZE, via2: K::VIA2_SIZE, via3: K::VIA2_SIZE }.freeze
    METAL1_WIDE  = K.rule("M1_e")
    METAL_SPACE  = K.rule("Mn_b")
    METAL_WIDTH  = K.rule("Mn_a")

    # --- buses (um) ---------------------------------------------------------

    BAND_LOW     = T.snap(T::VSS_RAIL_Y.min + T::RAIL_BAND_CLEAR)
    BAND_HIGH    = T.snap(T::VDD_RAIL_Y - T::RAIL_BAND_CLEAR)
    VBN_CLEAR    = T.snap(T::VBN_Y - T::VBN_WIDTH / 2.0 - METAL_SPACE)

    # Draw the VT bus's Metal3 as one minimum wire on a P track, so that its
    # pin stretch is the whole wire and the router's via lands on the pin
    # alone. Keep the input pads short and 0.38 um from the VT bus and the
    # VSS rail, because their side coupling was a large part of the input's
    # capacitance
    TAP_TRACK    = 3
    INPUT_BUS    = [BAND_LOW, 2.20].freeze            # Metal4
    TAP_BUS      = [1.78, BAND_HIGH].freeze           # Metal2
    TAP_UPPER    = [T.snap(T.track_y(TAP_TRACK) - METAL_WIDTH / 2.0),
                    T.snap(T.track_y(TAP_TRACK) + METAL_WIDTH / 2.0)].freeze   # Metal3
    INPUT_PAD    = [0.60, 1.40].freeze                # Metal2 and Metal3
    PAD_HALF     = 1.20
    PAD_ROWS     = 2
    TAP_CUTS     = [2, 3].freeze   # columns and rows of Via1 on a VT head
    TIE_ROWS     = 1
    EDGE_INSET   = 0.24

    # Leave a gap between the INP and INN buses that holds a Metal4 track
    # at any offset, so that the router reaches the VT pin below
    CENTRE_GAP   = 1.92


    # Mark only a short piece of each bus as the pin, because the router's
    # pin access took 83 s over the full 30 um buses
    PIN_LENGTH   = 1.92

    # --- geometry -----------------------------------------------------------

    def self.strips
      2 * CHAINS
    end

    def self.pitch
      K.snap(STRIP_LENGTH + 2 * HEAD + STRIP_GAP)
    end

    # Both legs in one row, the N leg the mirror image of the P leg
    def self.first_body(width)
      count = 2 * strips
      span = count * STRIP_LENGTH + (count - 1) * (2 * HEAD + STRIP_GAP)
      K.snap((width - span) / 2.0)
    end

    # Nodes run VT, mid, INP, mid, VT, ... from the cell side, so the legs
    # share their last VT head on the centre line
    def self.node_kind(index)
      { 0 => :tap, 2 => :input }.fetch(index % 4, :middle)
    end

    def self.node_metal(index, width)
      x0 = first_body(width)
      right = K.snap(x0 + index * pitch - HEAD_METAL)
      return [K.snap(right - OUTER_METAL), right] if index.zero?
      [K.snap(x0 + (index - 1) * pitch + STRIP_LENGTH + HEAD_METAL), right]
    end

    def self.node_centre(index, width)
      K.snap(node_metal(index, width).sum / 2.0)
    end

    def self.metal_y
      [K.snap(POLY_BOTTOM + METAL_INSET), K.snap(POLY_BOTTOM + STRIP_WIDTH - METAL_INSET)]
    end

    # Keep M1.e from the heads, which the plate runs under
    def self.plate_y
      [INPUT_PAD[0], K.snap(metal_y[0] - METAL1_WIDE)]
    end

    def self.pad_cut_y
      centre = K.snap(INPUT_PAD.sum / 2.0)
      (0...PAD_ROWS).map { |i| K.snap(centre + (i - (PAD_ROWS - 1) / 2.0) * ARRAY_PITCH) }
    end

    def self.pad_cut_x(index, width)
      centre = node_centre(index, width)
      reach = PAD_HALF - VIA_CAP - VIA / 2.0
      K.cut_centres(K.snap(centre - reach), K.snap(centre + reach), PAD_ROWS > 1 ? ARRAY_PITCH : LINE_PITCH)
    end

    def self.head_cut_x(index, width)
      centre = node_centre(index, width)
      return [centre] if index.zero?
      columns = TAP_CUTS[0]
      (0...columns).map { |i| K.snap(centre + (i - (columns - 1) / 2.0) * ARRAY_PITCH) }
    end

    def self.head_cut_y
      centre = K.snap(metal_y.sum / 2.0)
      rows = TAP_CUTS[1]
      (0...rows).map { |i| K.snap(centre + (i - (rows - 1) / 2.0) * ARRAY_PITCH) }
    end

    # Columns of Via2 ties, mirrored about the centre line
    def self.tie_x(width)
      centre = K.snap(width / 2.0)
      last = K.snap(centre - EDGE_INSET - VIA_CAP - VIA / 2.0)
      count = ((last - ARRAY_PITCH / 2.0) / ARRAY_PITCH).floor + 1
      offsets = (0...count).map { |n| K.snap(ARRAY_PITCH / 2.0 + n * ARRAY_PITCH) }
      (offsets.map { |d| K.snap(centre - d) } + offsets.map { |d| K.snap(centre + d) }).sort
    end

    def self.tie_y
      centre = K.snap(TAP_UPPER.sum / 2.0)
      (0...TIE_ROWS).map { |i| K.snap(centre + (i - (TIE_ROWS - 1) / 2.0) * ARRAY_PITCH) }
    end

    def self.input_right(width)
      K.snap(width / 2.0 - CENTRE_GAP / 2.0)
    end

    # --- rating -------------------------------------------------------------

    # Every conductor on a leg's current path with the current it carries
    # in the rated case, one entry for each kind of node
    def self.conductors(width)
      leg = RATED_CURRENT
      chain = leg / CHAINS
      input = 2
      tap = 4
      head = node_metal(input, width)
      pads = pad_cut_x(input, width).size * pad_cut_y.size
      pad = K.snap(INPUT_PAD[1] - INPUT_PAD[0])
      lower = K.snap(TAP_BUS[1] - TAP_BUS[0])
      upper = K.snap(TAP_UPPER[1] - TAP_UPPER[0])
      bus = K.snap(INPUT_BUS[1] - INPUT_BUS[0])
      found = [
        R::Wire.new("input head", "Metal1", K.snap(head[1] - head[0]), 2 * chain),
        R::Wire.new("input plate", "Metal1", K.snap(plate_y[1] - plate_y[0]), 2 * chain),
        R::Cuts.new("input Via1", "Via1", pads, 2 * chain),
        R::Wire.new("input pad", "Metal2", pad, 2 * chain),
        R::Cuts.new("input Via2", "Via2", pads, 2 * chain),
        R::Wire.new("input pad", "Metal3", pad, 2 * chain),
        R::Cuts.new("input Via3", "Via3", pads, 2 * chain),
        R::Wire.new("INP and INN bus", "Metal4", bus, leg),
        R::Wire.new("INP and INN pin stretch", "Metal4", bus, leg),
        R::Wire.new("middle head", "Metal1", K.snap(metal_y[1] - metal_y[0]), chain),
        R::Wire.new("outer VT head", "Metal1", OUTER_METAL, chain),
        R::Cuts.new("outer VT head Via1", "Via1", head_cut_x(0, width).size * head_cut_y.size, chain),
        R::Wire.new("VT head", "Metal1", K.snap(node_metal(tap, width)[1] - node_metal(tap, width)[0]), 2 * chain),
        R::Cuts.new("VT head Via1", "Via1", head_cut_x(tap, width).size * head_cut_y.size, 2 * chain),
      ]

      # VT bus between the P leg's heads, carrying every chain before it,
      # and the joint from its last head to the mirror of that head
      heads = (0...strips).select { |k| node_kind(k) == :tap }.map { |k| node_centre(k, width) }
      stretches = heads.each_cons(2).to_a + [[heads.last, K.snap(width - heads.last)]]
      ties = tie_x(width)
      stretches.each_with_index do |(left, right), n|
        joint = n == stretches.size - 1
        count = ties.count { |x| x > left && x < right } * TIE_ROWS
        current = joint ? leg : (1 + 2 * n) * chain
        name = joint ? "VT joint" : "VT bus, stretch #{n + 1}"
        found << R::Stack.new(name, "Metal2", lower, "Metal3", upper, "Via2", count, current)
      end
      found << R::Wire.new("VT pin stretch", "Metal3", upper, 0.0)
    end

    # --- drawing ------------------------------------------------------------

    def self.cut(d, key, x, y)
      half = CUT_SIZE.fetch(key) / 2.0
      d.box(key, x - half, y - half, x + half, y + half)
    end

    # Draw the P leg's half. The N leg is the same drawing mirrored about
    # the cell's vertical centre line.
    def self.draw_half(d, width, input_name)
      device = K.rppd(d.layout, STRIP_WIDTH, STRIP_LENGTH)
      x0 = first_body(width)
      strips.times do |i|
        d.insert(device, RBA::DTrans.new(RBA::DTrans::R90, x0 + i * pitch + STRIP_LENGTH, POLY_BOTTOM))
      end

      # heads
      bottom, top = metal_y
      (0...strips).each do |k|
        left, right = node_metal(k, width)
        case node_kind(k)
        when :input
          d.box(:metal1, left, plate_y[1], right, top)
          draw_input(d, k, width)
        when :tap
          d.box(:metal1, left, bottom, right, top)
          head_cut_x(k, width).product(head_cut_y).each { |x, y| cut(d, :via1, x, y) }
        else
          d.box(:metal1, left, bottom, right, top)
        end
      end

      # input bus and its pin at the cell side
      right = input_right(width)
      d.box(:metal4, EDGE_INSET, INPUT_BUS[0], right, INPUT_BUS[1])
      pin = [EDGE_INSET, INPUT_BUS[0], K.snap(EDGE_INSET + PIN_LENGTH), INPUT_BUS[1]]
      d.box(:metal4_pin, *pin)
      d.text(:metal4_text, input_name, K.snap((pin[0] + pin[2]) / 2.0), K.snap((pin[1] + pin[3]) / 2.0))
    end

    # Plate under the head, then Via1, Via2 and Via3 up to the bus
    def self.draw_input(d, index, width)
      centre = node_centre(index, width)
      left = K.snap(centre - PAD_HALF)
      right = K.snap(centre + PAD_HALF)
      d.box(:metal1, left, plate_y[0], right, plate_y[1])
      d.box(:metal2, left, INPUT_PAD[0], right, INPUT_PAD[1])
      d.box(:metal3, left, INPUT_PAD[0], right, INPUT_PAD[1])
      pad_cut_x(index, width).product(pad_cut_y).each do |x, y|
        %i[via1 via2 via3].each { |key| cut(d, key, x, y) }
      end
    end

    # VT head on the centre line, the Metal2 and Metal3 bus with its ties,
    # and the VT pin in the gap between the input buses
    def self.draw_joint(d, width)
      left, right = node_metal(strips, width)
      d.box(:metal1, left, metal_y[0], right, metal_y[1])
      head_cut_x(strips, width).product(head_cut_y).each { |x, y| cut(d, :via1, x, y) }

      far = K.snap(width - EDGE_INSET)
      d.box(:metal2, EDGE_INSET, TAP_BUS[0], far, TAP_BUS[1])
      d.box(:metal3, EDGE_INSET, TAP_UPPER[0], far, TAP_UPPER[1])
      tie_x(width).product(tie_y).each { |x, y| cut(d, :via2, x, y) }

      pin = [input_right(width), TAP_UPPER[0], K.snap(width - input_right(width)), TAP_UPPER[1]]
      d.box(:metal3_pin, *pin)
      d.text(:metal3_text, "VT", K.snap(width / 2.0), T.track_y(TAP_TRACK))
    end

    def self.build
      layout = K.new_layout
      cell = layout.create_cell("term_d100")
      width = T.draw(layout, cell, SITES)
      left = K.snap(first_body(width) - IMPLANT_PAST)
      unless T.implant_clear?(left, K.snap(width - left), width)
        raise "strip implant #{left} um from the cell side, under #{T::IMPLANT_INSIDE} um"
      end
      if TAP_UPPER[1] > VBN_CLEAR
        raise "VT bus Metal3 reaches #{TAP_UPPER[1]} um, over #{VBN_CLEAR} um below VBN"
      end
      R.check(conductors(width))

      mirror = RBA::DTrans.new(RBA::DTrans::M90, width, 0)
      draw_half(Perivolt::Rows::Drawing.new(layout, cell), width, "INP")
      draw_half(Perivolt::Rows::Drawing.new(layout, cell, mirror), width, "INN")
      draw_joint(Perivolt::Rows::Drawing.new(layout, cell), width)
      [layout, cell]
    end

    def self.write(path)
      layout, cell = build
      layout.write(path)
      width = T.width_for_sites(SITES)
      puts "term_d100: #{CHAINS} chains of 2 strips #{STRIP_WIDTH} x #{STRIP_LENGTH} um a leg, " \
           "cell #{width} x #{T::CELL_HEIGHT} um, #{conductors(width).size} conductors within " \
           "the kit's current rating at #{RATED_CURRENT} mA a leg -> #{path}"
      cell
    end

  end
end

Perivolt::TermD100.write($output || "build/gds/term_d100.gds")
