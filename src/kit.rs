use std::path::Path;

use crate::fail;
use crate::model::Result;

/// The kit's combined SPICE library, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
/// (PDK_ROOT defaults to /opt/pdk).
pub fn kit_library() -> Result<String> {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let path = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !path.exists() {
        fail!("kit library {} is missing (set PDK_ROOT)", path.display());
    }
    Ok(path.display().to_string())
}

/// The kit's ngspice start-up file, libs.tech/combined/spinit beside the library
pub fn kit_spinit() -> Result<String> {
    let library = kit_library()?;
    read_spinit(&Path::new(&library).with_file_name("spinit"))
}

/// a start-up file, which must set something
fn read_spinit(path: &Path) -> Result<String> {
    match std::fs::read_to_string(path) {
        Ok(text) if text.lines().any(|line| line.trim().starts_with("set ")) => Ok(text),
        Ok(_) => fail!("the kit's start-up file {} sets nothing", path.display()),
        Err(e) => fail!("the kit's start-up file {}: {e}", path.display()),
    }
}


#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_kits_start_up_file_is_read_and_an_empty_or_missing_one_fails() {
        let text = kit_spinit().unwrap();
        assert!(text.lines().any(|line| line.trim() == "set ngbehavior=hsa"), "{text}");
        let folder = std::env::temp_dir().join(format!("padtab-kit-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let comments = folder.join("spinit");
        std::fs::write(&comments, "* set ngbehavior=hsa\n").unwrap();
        assert!(read_spinit(&comments).unwrap_err().0.contains("sets nothing"));
        assert!(read_spinit(&folder.join("absent")).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
