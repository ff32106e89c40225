# encoding: utf-8
# ---------------------------------------------------------------------------
# term_d100.rb: 100 ohm differential termination, two rppd legs
# ---------------------------------------------------------------------------

require_relative "../../layout/kit"
require_relative "../../layout/template"

module Perivolt
  module TermD100

    K = Perivolt::Kit
    T = Perivolt::Template

    # --- leg (um) -----------------------------------------------------------

    SITES        = 66
    CHAINS       = 8      # parallel chains, each of two strips in series
    STRIP_WIDTH  = 1.47   # SalBlock keeps Sal.d and Sal.e from the VDD tap
    STRIP_LENGTH = 0.85
    POLY_BOTTOM  = 1.76   # 0.02 um inside the NWell band
    HEAD         = 0.43   # PCell poly past each body end
    IMPLANT_PAST = 0.61   # PCell pSD and EXTBlock past each body end
    STRIP_GAP    = 0.20   # poly to poly, so pSD and EXTBlock of neighbours merge
    HEAD_METAL   = 0.13   # PCell head Metal1 starts this far past the body end
    METAL_INSET  = 0.02   # PCell head Metal1 inside the poly's sides
    VIA_PITCH    = T.snap(K::VIA1_SIZE + K.rule("V1_b"))
    BUS_WIDTH    = K.rule("Mn_a")
    STRAP_WIDTH  = T.snap(K::VIA1_SIZE + 2 * K::VIA_ENDCAP)   # a Via1 with its Metal2 end caps

    # Mark only a short piece of each bus as the pin, because the router's
    # pin access took 83 s over the full 30 um buses
    PIN_LENGTH   = 1.92

    INPUT_TRACK  = 4
    TAP_TRACK    = 3

    # --- geometry -----------------------------------------------------------

    def self.strips
      2 * CHAINS
    end

    def self.pitch
      K.snap(STRIP_LENGTH + 2 * HEAD + STRIP_GAP)
    end

    def self.first_body(width)
      span = strips * STRIP_LENGTH + (strips - 1) * (2 * HEAD + STRIP_GAP)
      K.snap((width - span) / 2.0)
    end

    # Nodes run INP, mid, VT, mid, INP, ... so each chain of two strips
    # shares its middle head and neighbouring chains share their ends
    def self.node_kind(index)
      { 0 => :input, 2 => :tap }.fetch(index % 4, :middle)
    end

    # Metal1 of node k spans from the right head of strip k - 1 to the left
    # head of strip k
    def self.node_metal(index, width)
      x0 = first_body(width)
      left  = index.zero? ? nil : K.snap(x0 + (index - 1) * pitch + STRIP_LENGTH + HEAD_METAL)
      right = index == strips ? nil : K.snap(x0 + index * pitch - HEAD_METAL)
      left  ||= K.snap(right - (HEAD - HEAD_METAL))
      right ||= K.snap(left + (HEAD - HEAD_METAL))
      [left, right]
    end

    def self.via_x(index, width)
      left, right = node_metal(index, width)
      centre = K.snap((left + right) / 2.0)
      return [centre] if right - left < VIA_PITCH + K::VIA1_SIZE
      [K.snap(centre - VIA_PITCH / 2.0), K.snap(centre + VIA_PITCH / 2.0)]
    end

    # --- drawing ------------------------------------------------------------

    # Draw the P leg in the lower half. The N leg is the same drawing
    # mirrored about the VDD rail.
    def self.draw_leg(layout, cell, width, mirror, input_name)
      layer = ->(key) { K.layer(layout, key) }
      flip = mirror ? RBA::DTrans.new(RBA::DTrans::M0, 0, T::CELL_HEIGHT) : RBA::DTrans.new
      place = ->(key, box) { cell.shapes(layer.(key)).insert(flip * box) }

      # strips, bodies along x
      device = K.rppd(layout, STRIP_WIDTH, STRIP_LENGTH)
      x0 = first_body(width)
      strips.times do |i|
        turn = RBA::DTrans.new(RBA::DTrans::R90, x0 + i * pitch + STRIP_LENGTH, POLY_BOTTOM)
        cell.insert(RBA::DCellInstArray.new(device, flip * turn))
      end

      # node Metal1 and Via1
      metal_bottom = K.snap(POLY_BOTTOM + METAL_INSET)
      metal_top    = K.snap(POLY_BOTTOM + STRIP_WIDTH - METAL_INSET)
      bus_y = { input: T.track_y(INPUT_TRACK), tap: T.track_y(TAP_TRACK) }
      ends = Hash.new { |hash, key| hash[key] = [] }
      (0..strips).each do |k|
        left, right = node_metal(k, width)
        place.(:metal1, RBA::DBox.new(left, metal_bottom, right, metal_top))
        kind = node_kind(k)
        next if kind == :middle
        via_x(k, width).each do |x|
          half = K::VIA1_SIZE / 2.0
          place.(:via1, RBA::DBox.new(x - half, bus_y[kind] - half, x + half, bus_y[kind] + half))
          ends[kind] << x
        end
      end

      # Metal2 buses on their tracks, the input pin at the left end and
      # the VT pin at the right end beside the strap
      reach = K::VIA1_SIZE / 2.0 + K::VIA_ENDCAP
      buses = {}
      { input: input_name, tap: "VT" }.each do |kind, net|
        y = bus_y[kind]
        bus = RBA::DBox.new(K.snap(ends[kind].min - reach), K.snap(y - BUS_WIDTH / 2.0),
                            K.snap(ends[kind].max + reach), K.snap(y + BUS_WIDTH / 2.0))
        place.(:metal2, bus)
        pin = if kind == :input
                RBA::DBox.new(bus.left, bus.bottom, K.snap(bus.left + PIN_LENGTH), bus.top)
              else
                RBA::DBox.new(K.snap(bus.right - PIN_LENGTH), bus.bottom, bus.right, bus.top)
              end
        place.(:metal2_pin, pin)
        text = flip * pin.center
        K.label(cell, layer.(:metal2_text), net, text.x, text.y)
        buses[kind] = bus
      end
      buses
    end

    def self.build
      layout = K.new_layout
      cell = layout.create_cell("term_d100")
      width = T.draw(layout, cell, SITES)
      left = K.snap(first_body(width) - IMPLANT_PAST)
      unless T.implant_clear?(left, K.snap(width - left), width)
        raise "strip implant #{left} um from the cell side, under #{T::IMPLANT_INSIDE} um"
      end
      lower = draw_leg(layout, cell, width, false, "INP")
      draw_leg(layout, cell, width, true, "INN")

      # VT strap across the VDD rail, the cell's one listed rail crossing
      tap = lower[:tap]
      x = K.snap(tap.right - K::VIA_ENDCAP - K::VIA1_SIZE / 2.0)
      K.box(cell, K.layer(layout, :metal2), K.snap(x - STRAP_WIDTH / 2.0), tap.bottom,
            K.snap(x + STRAP_WIDTH / 2.0), T.mirror_y(tap.bottom))
      [layout, cell]
    end

    def self.write(path)
      layout, cell = build
      layout.write(path)
      area = strips * STRIP_WIDTH * STRIP_LENGTH
      puts "term_d100: #{CHAINS} chains of 2 strips #{STRIP_WIDTH} x #{STRIP_LENGTH} um a leg, " \
           "#{format('%.2f', area)} um2 of body a leg, cell #{T.width_for_sites(SITES)} x #{T::CELL_HEIGHT} um -> #{path}"
      cell
    end

  end
end

Perivolt::TermD100.write($output || "build/gds/term_d100.gds")
