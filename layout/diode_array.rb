# encoding: utf-8
# ---------------------------------------------------------------------------
# diode_array.rb: N+ segment diode block with p+ mesh
# ---------------------------------------------------------------------------

require_relative "kit"

module Perivolt
  module DiodeArray

    K = Perivolt::Kit

    # --- block constants (um) ------------------------------------------------

    TIE          = 0.30   # p+ tie line between segments
    RING         = 0.42   # guard ring
    MARGIN       = 0.30   # ring to cell edge
    RING_METAL   = 0.32
    PAD_ENCLOSE  = 0.075  # segment Metal1 past its contacts
    CUT_PITCH    = 0.60
    TIE_PITCH    = 1.20   # inner tie contacts, kept sparse for low PAD coupling
    ISLAND       = 0.31   # Metal1 over an inner tie contact
    STRAP        = 0.24   # Metal2 strap over each column
    VSS_STRAP    = 0.30
    VSS_PIN_PAST = 0.15   # VSS pin past the strap
    PIN_HEIGHT   = 0.80
    VIA2_ABOVE   = 0.40   # PAD Via2 row above the ring

    # --- geometry ------------------------------------------------------------

    class Plan
      attr_reader :width, :length, :columns, :rows, :gap, :side_space

      def initialize(width:, length:, columns:, rows:, gap:)
        @width, @length, @columns, @rows, @gap = width, length, columns, rows, gap
        @side_space = (gap - TIE) / 2.0
        if side_space < K::ACTIV_SPACE - 1e-9
          raise "gap #{gap} leaves #{side_space} um from N+ to p+, under Act.b and pSD.d plus pSD.c1"
        end
      end

      def first
        MARGIN + RING + side_space
      end

      def segment_x(column)
        K.snap(first + column * (width + gap))
      end

      def segment_y(row)
        K.snap(first + row * (length + gap))
      end

      def ring_right
        K.snap(segment_x(columns - 1) + width + side_space + RING)
      end

      def ring_top
        K.snap(segment_y(rows - 1) + length + side_space + RING)
      end

      def cell_width
        K.snap(ring_right + MARGIN)
      end

      def pad_via_y
        K.snap(ring_top + VIA2_ABOVE)
      end

      def cell_height
        K.snap(pad_via_y + PIN_HEIGHT / 2.0)
      end

      # tie line centres, ring lines included
      def tie_x
        inner = (0...columns - 1).map { |c| K.snap(segment_x(c) + width + gap / 2.0) }
        [MARGIN + RING / 2.0] + inner + [ring_right - RING / 2.0]
      end

      def tie_y
        inner = (0...rows - 1).map { |r| K.snap(segment_y(r) + length + gap / 2.0) }
        [MARGIN + RING / 2.0] + inner + [ring_top - RING / 2.0]
      end
    end

    # --- drawing -------------------------------------------------------------

    # Cut centres strictly between two line crossings
    def self.inner_cuts(low, high, pitch)
      count = ((high - low) / pitch + 1e-9).floor - 1
      return [] if count < 1
      step = ((high - low) / (count + 1) / K::GRID).floor * K::GRID
      (1..count).map { |i| K.snap(low) + i * step }
    end

    def self.build(name, plan)
      layout = K.new_layout
      cell = layout.create_cell(name)
      layer = ->(key) { K.layer(layout, key) }
      dbu = layout.dbu

      # N+ segments
      device = K.dantenna(layout, plan.width, plan.length)
      contacts = layout.cell(device).bbox_per_layer(layer.(:cont)).to_dtype(dbu)
      holes = RBA::Region.new
      plan.columns.times do |c|
        plan.rows.times do |r|
          x, y = plan.segment_x(c), plan.segment_y(r)
          cell.insert(RBA::DCellInstArray.new(device, RBA::DTrans.new(x, y)))
          holes.insert(RBA::DBox.new(x, y, x + plan.width, y + plan.length).to_itype(dbu))
        end
      end

      # p+ mesh and guard ring
      ring = RBA::DBox.new(MARGIN, MARGIN, plan.ring_right, plan.ring_top).to_itype(dbu)
      space = (plan.side_space / dbu).round
      ptie = RBA::Region.new(ring) - holes.sized(space)
      cell.shapes(layer.(:activ)).insert(ptie)
      cell.shapes(layer.(:psd)).insert(ptie.sized((K::PSD_ENCLOSE / dbu).round))

      # tie contacts
      ring_lines_x = [plan.tie_x.first, plan.tie_x.last]
      ring_lines_y = [plan.tie_y.first, plan.tie_y.last]
      points = []
      plan.tie_x.each { |x| plan.tie_y.each { |y| points << [x, y] } }
      plan.tie_x.each do |x|
        pitch = ring_lines_x.include?(x) ? CUT_PITCH : TIE_PITCH
        plan.tie_y.each_cons(2) { |low, high| inner_cuts(low, high, pitch).each { |y| points << [x, y] } }
      end
      plan.tie_y.each do |y|
        pitch = ring_lines_y.include?(y) ? CUT_PITCH : TIE_PITCH
        plan.tie_x.each_cons(2) { |low, high| inner_cuts(low, high, pitch).each { |x| points << [x, y] } }
      end

      # tie Metal1: full ring, islands inside
      outer = ring.enlarged(-(((RING - RING_METAL) / 2.0) / dbu).round)
      frame = RBA::Region.new(outer) - RBA::Region.new(outer.enlarged(-(RING_METAL / dbu).round))
      cell.shapes(layer.(:metal1)).insert(frame)
      points.each do |x, y|
        K.square(cell, layer.(:cont), x, y, K::CONT_SIZE)
        on_ring = ring_lines_x.include?(x) || ring_lines_y.include?(y)
        K.square(cell, layer.(:metal1), x, y, ISLAND) unless on_ring
      end

      # segment Metal1, Via1 and Metal2 straps
      plan.columns.times do |c|
        x = plan.segment_x(c)
        centre = K.snap(x + plan.width / 2.0)
        lowest = nil
        plan.rows.times do |r|
          y = plan.segment_y(r)
          pad = RBA::DBox.new(x + contacts.left, y + contacts.bottom, x + contacts.right, y + contacts.top)
          pad = pad.enlarged(PAD_ENCLOSE, PAD_ENCLOSE)
          cell.shapes(layer.(:metal1)).insert(pad)
          inset = K::VIA_ENDCAP + K::VIA1_SIZE / 2.0
          K.cut_centres(pad.bottom + inset, pad.top - inset, CUT_PITCH).each do |v|
            K.square(cell, layer.(:via1), centre, v, K::VIA1_SIZE)
            lowest = v if lowest.nil? || v < lowest
          end
        end
        below = K::VIA1_SIZE / 2.0 + K::VIA_ENDCAP
        above = K::VIA2_SIZE / 2.0 + K::VIA_ENDCAP
        K.box(cell, layer.(:metal2), centre - STRAP / 2.0, lowest - below, centre + STRAP / 2.0, plan.pad_via_y + above)
        K.square(cell, layer.(:via2), centre, plan.pad_via_y, K::VIA2_SIZE)
      end

      # VSS strap on the lower ring
      ring_y = MARGIN + RING / 2.0
      left, right = MARGIN + K::VIA_ENDCAP, plan.ring_right - K::VIA_ENDCAP
      K.box(cell, layer.(:metal2), left, ring_y - VSS_STRAP / 2.0, right, ring_y + VSS_STRAP / 2.0)
      inset = K::VIA_ENDCAP + [K::VIA1_SIZE, K::VIA2_SIZE].max / 2.0 + K::GRID * 2
      K.cut_centres(left + inset, right - inset, CUT_PITCH).each do |x|
        K.square(cell, layer.(:via1), x, ring_y, K::VIA1_SIZE)
        K.square(cell, layer.(:via2), x, ring_y, K::VIA2_SIZE)
      end

      # Metal3 pins
      pins = {
        "VSS" => RBA::DBox.new(0, 0, plan.cell_width, K.snap(ring_y + VSS_STRAP / 2.0 + VSS_PIN_PAST)),
        "PAD" => RBA::DBox.new(0, plan.pad_via_y - PIN_HEIGHT / 2.0, plan.cell_width, plan.cell_height),
      }
      pins.each do |net, area|
        cell.shapes(layer.(:metal3)).insert(area)
        cell.shapes(layer.(:metal3_pin)).insert(area)
        K.label(cell, layer.(:metal3_text), net, area.center.x, area.center.y)
      end

      # outline
      K.box(cell, layer.(:boundary), 0, 0, plan.cell_width, plan.cell_height)
      [layout, cell]
    end

    def self.write(name, plan, path)
      layout, _cell = build(name, plan)
      layout.write(path)
      puts "#{name}: #{plan.columns} x #{plan.rows} segments of #{plan.width} x #{plan.length} um, " \
           "#{format('%.3f', plan.columns * plan.rows * plan.width * plan.length)} um2, " \
           "cell #{plan.cell_width} x #{plan.cell_height} um -> #{path}"
    end

  end
end
