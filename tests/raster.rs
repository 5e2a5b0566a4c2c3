// ============================================================================
// raster.rs  Raster area, merging and connected pieces
// ============================================================================

use lutile::geom::{Raster, Rect};

/// Covered area and pieces of a set of rectangles.
fn measure(rects: &[Rect]) -> (i64, usize) {
    let raster = Raster::new(rects.iter());
    let grid = raster.cover(rects.iter());
    (raster.area(&grid), raster.pieces(&grid))
}

#[test]
fn rects_keep_the_area() {
    // an L of two overlapping bars, a notched block and a lone square
    let shapes = [
        Rect::new(0, 0, 300, 100),
        Rect::new(0, 0, 100, 300),
        Rect::new(500, 0, 800, 300),
        Rect::new(600, 300, 700, 400),
        Rect::new(1000, 1000, 1050, 1050),
    ];
    let raster = Raster::new(shapes.iter());
    let grid = raster.cover(shapes.iter());
    let area = raster.area(&grid);
    assert_eq!(area, 30000 + 30000 - 10000 + 90000 + 10000 + 2500);

    let merged = raster.rects(&grid);
    assert_eq!(measure(&merged).0, area, "merged rectangles cover another area");
    assert_eq!(merged.iter().map(|r| r.area()).sum::<i64>(), area, "merged rectangles overlap");
    assert_eq!(raster.cover(merged.iter()), grid, "merged rectangles cover other grid cells");
}

#[test]
fn touching_rectangles_are_one_piece() {
    assert_eq!(measure(&[Rect::new(0, 0, 100, 100), Rect::new(100, 0, 200, 100)]).1, 1);
    assert_eq!(measure(&[Rect::new(0, 0, 100, 100), Rect::new(100, 50, 200, 150)]).1, 1);
}

#[test]
fn separate_rectangles_are_two_pieces() {
    assert_eq!(measure(&[Rect::new(0, 0, 100, 100), Rect::new(200, 0, 300, 100)]).1, 2);
    assert_eq!(measure(&[Rect::new(0, 0, 100, 100), Rect::new(0, 150, 100, 250)]).1, 2);
}
