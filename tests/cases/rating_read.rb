# encoding: utf-8
# ---------------------------------------------------------------------------
# rating_read.rb: current densities that the layout code reads
# ---------------------------------------------------------------------------

require_relative "../../layout/rating"

rating = Perivolt::Rating

# The kit's tech LEF unless a copy is named
begin
  densities = $lef ? rating::Densities.read($lef) : rating.kit
  %w[Metal1 Via1 Metal2 Via2 Metal3 Via3 Metal4 Via4 Metal5].each do |layer|
    puts "#{layer} #{densities.density(layer)}"
  rescue rating::RatingError => error
    puts "#{layer}: refused (#{error.message})"
  end
rescue rating::RatingError => error
  puts "read: refused (#{error.message})"
end
